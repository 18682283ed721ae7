Hoysel ring frequency after a 50 mV supply step, vctrl held by loop_cap, at the corner's 800 MHz point

* SUPPLY WITH A STEP
.param vstep=0.05
vsupply vsrc 0 pwl(0 {vdd} 60n {vdd} 60.2n {vdd - vstep})
rsupply vsrc vdd 0.5

* LOOP AT REST IN THE SEARCHED BAND
.param band=4 level='vdd/2'
vb0 band0 0 {vdd * (band - 2 * floor(band / 2))}
vb1 band1 0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
vb2 band2 0 {vdd * floor(band / 4)}
vref ref 0 0
vfb fb 0 0
vrst rst_n 0 0
vhold hold 0 0
vpd pd 0 0
xpfd ref fb rst_n up upb dn dnb wide outside vdd 0 pfd
xcp1 up upb dn dnb vctrl vctrl vbn hold vdd 0 charge_pump
xcap vctrl band0 band1 band2 vdd 0 loop_cap
xbias vctrl pd vbn vbp vdd 0 bias_gen
xvco vbn vbp band0 band1 band2 p0 p1 p2 p3 p4 n0 n1 n2 n3 n4 vdd 0 vco
xd0 p0 n0 o0 vbn vdd 0 d2s
xd1 p1 n1 o1 vbn vdd 0 d2s
xd2 p2 n2 o2 vbn vdd 0 d2s
xd3 p3 n3 o3 vbn vdd 0 d2s
xd4 p4 n4 o4 vbn vdd 0 d2s
.ic v(vctrl)={level} v(p0)={vdd} v(n0)={level}

.option method=trap reltol=1e-4

.control
* Vectors made before the first run live in the constant plot and outlast every run.
let target = 800
let window = 0.55
let code = 0
let trial = 0
let freq = 0
let vdd_v = 0
let preset = 0
let level_a = 0
let freq_a = 0
let level_b = 0
let freq_b = 0
let level_c = 0
let freq_c = 0
let level_d = 0
let found = 1

* BAND SEARCH AT THE PRESET
* The control logic's binary search: the slowest band still at or above the target. Each trial
* runs 7 ns, five ring periods at 800 MHz. A ring with fewer than five rises by then is far below
* the target, so it is counted as slow and its period is not measured.
foreach bit 4 2 1
  let trial = code + $bit
  alterparam band = $&trial
  reset
  tran 10p 7n
  let vdd_v = v(vsrc)[0]
  let ring = v(p0) - v(n0)
  let high = ring gt 0
  let last = length(high) - 1
  let rises = mean(high[1,$&last] gt high[0,$&last - 1]) * last
  let freq = 0
  if rises ge 5
    meas tran search_$bit trig ring val=0 rise=3 targ ring val=0 rise=5
    let freq = 2 / search_$bit / 1e6
    echo "preset_mhz_band$&trial = $&freq"
  end
  if freq ge target
    let code = trial
    let freq_a = freq
  end
end
let preset = vdd_v / 2
let level_a = preset

* Band 0 is never a trial, so its preset frequency is measured when the search ends there. The
* run is 12 ns to time it down to about 400 MHz.
if code eq 0
  alterparam band = 0
  reset
  tran 10p 12n
  let ring = v(p0) - v(n0)
  meas tran preset_period trig ring val=0 rise=3 targ ring val=0 rise=5
  let freq_a = 2 / preset_period / 1e6
  echo "preset_mhz_band0 = $&freq_a"
end

* VCTRL FOR 800 MHZ IN THAT BAND
* A secant from the preset and a level 50 mV towards the target, then one more step from the
* level it gives. Frequency falls as vctrl rises.
alterparam band = $&code
let level_b = preset + 0.05
if freq_a lt target
  let level_b = preset - 0.05
end
alterparam level = $&level_b
reset
tran 10p 8n
let ring = v(p0) - v(n0)
meas tran fit_b trig ring val=0 rise=3 targ ring val=0 rise=5
let freq_b = 2 / fit_b / 1e6

let level_c = level_b + (target - freq_b) * (level_b - level_a) / (freq_b - freq_a)
if level_c lt window
  let level_c = window
end
if level_c gt vdd_v - window
  let level_c = vdd_v - window
end
alterparam level = $&level_c
reset
tran 10p 8n
let ring = v(p0) - v(n0)
meas tran fit_c trig ring val=0 rise=3 targ ring val=0 rise=5
let freq_c = 2 / fit_c / 1e6

let level_d = level_c + (target - freq_c) * (level_c - level_b) / (freq_c - freq_b)
echo "band_code = $&code"
echo "start_vctrl_v = $&level_d"

* The control logic fails a band that misses the target inside the window, so there is no
* operating point to measure.
if level_d lt window
  let found = 0
end
if level_d gt vdd_v - window
  let found = 0
end
if found eq 0
  echo "supply: band $&code does not reach $&target MHz inside the control window"
end

* SUPPLY STEP AT THAT POINT
if found eq 1
  alterparam level = $&level_d
  reset
  tran 10p 100n
  let half = vdd_v / 2
  meas tran before trig v(o0) val=$&half rise=30 targ v(o0) val=$&half rise=40
  meas tran after trig v(o0) val=$&half td=80n rise=1 targ v(o0) val=$&half td=80n rise=11
  meas tran vctrl_before find v(vctrl) at=59n
  meas tran vctrl_after find v(vctrl) at=99n
  let vctrl_follow_mv = 1000 * (vctrl_before - vctrl_after)
  let ring_before_mhz = 10 / before / 1e6
  echo "vctrl_follow_mv = $&vctrl_follow_mv"
  echo "ring_before_mhz = $&ring_before_mhz"

  * A fit that leaves the ring more than 1% from the target does not measure the locked loop.
  if abs(ring_before_mhz / target - 1) lt 0.01
    let supply_step_pct = 100 * (before / after - 1)
    echo "supply_step_pct = $&supply_step_pct"
  else
    echo "supply: the ring ran at $&ring_before_mhz MHz, not within 1% of $&target MHz"
  end
end

* CPU TIME OF THIS RUN
shell python3 $ROOT/benches/cpu_minutes.py
.endc
.end
