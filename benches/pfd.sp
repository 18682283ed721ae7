Hoysel PFD bench: late, early and aligned feedback at 100 MHz, and the lock window

* CLOCK DRIVERS
.subckt bench_inverter in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_inverter

.subckt bench_clock source out vdd vss
x1 source middle vdd vss bench_inverter
x2 middle out vdd vss bench_inverter
.ends bench_clock

* PFD WITH ITS PUMP LOAD
* The outside flag drives the synchroniser's first flip-flop.
.subckt bench_case ref fb rst_n up dn wide outside vctrl vbn vdd vss
xpfd ref fb rst_n up upb dn dnb wide outside vdd vss pfd
xpump1 up upb dn dnb vctrl vctrl vbn vss vdd vss charge_pump
xpump2_1 up upb dn dnb vctrl vctrl vbn vss vdd vss charge_pump
xpump2_2 up upb dn dnb vctrl vctrl vbn vss vdd vss charge_pump
xpump2_3 up upb dn dnb vctrl vctrl vbn vss vdd vss charge_pump
xpump2_4 up upb dn dnb vctrl vctrl vbn vss vdd vss charge_pump
cw_up up vss 10f
cw_upb upb vss 10f
cw_dn dn vss 10f
cw_dnb dnb vss 10f
cw_outside outside vss 3f
.ends bench_case

* SUPPLIES AND PUMP BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vctrl vctrl 0 {vdd/2}
xbias vctrl vss vbn vbp vdd vss bias_gen

* RESET RELEASED BEFORE THE FIRST EDGE
vrst rst_source 0 pwl(0 0 1n 0 1.07n {vdd})
xrst rst_source rst_n vdd vss bench_clock

* CLOCKS
vref ref_source 0 pulse(0 {vdd} 2n 70p 70p 4.93n 10n)
vfb_late fb_late_source 0 pulse(0 {vdd} 5n 70p 70p 4.93n 10n)
vfb_early fb_early_source 0 pulse(0 {vdd} 9n 70p 70p 4.93n 10n)
vfb_lock fb_lock_source 0 pulse(0 {vdd} 2n 70p 70p 4.93n 10n)
xref_late_clock ref_source ref_late vdd vss bench_clock
xref_early_clock ref_source ref_early vdd vss bench_clock
xref_lock_clock ref_source ref_lock vdd vss bench_clock
xlate_clock fb_late_source fb_late vdd vss bench_clock
xearly_clock fb_early_source fb_early vdd vss bench_clock
xlock_clock fb_lock_source fb_lock vdd vss bench_clock

* THREE CASES
xlate ref_late fb_late rst_n up_late dn_late wide_late outside_wide_late vctrl vbn vdd vss bench_case
xearly ref_early fb_early rst_n up_early dn_early wide_early outside_wide_early vctrl vbn vdd vss bench_case
xlock ref_lock fb_lock rst_n up_lock dn_lock wide_lock outside_lock vctrl vbn vdd vss bench_case

* WINDOW CASES
* Feedback late and early by each offset in ps, every case with its own drivers.
vfb_late_50 fb_late_50_source 0 pulse(0 {vdd} 2050p 70p 70p 4.93n 10n)
xref_late_50_clock ref_source ref_late_50 vdd vss bench_clock
xlate_50_clock fb_late_50_source fb_late_50 vdd vss bench_clock
xlate_50 ref_late_50 fb_late_50 rst_n up_late_50 dn_late_50 wide_late_50 outside_late_50 vctrl vbn vdd vss bench_case
vfb_late_75 fb_late_75_source 0 pulse(0 {vdd} 2075p 70p 70p 4.93n 10n)
xref_late_75_clock ref_source ref_late_75 vdd vss bench_clock
xlate_75_clock fb_late_75_source fb_late_75 vdd vss bench_clock
xlate_75 ref_late_75 fb_late_75 rst_n up_late_75 dn_late_75 wide_late_75 outside_late_75 vctrl vbn vdd vss bench_case
vfb_late_100 fb_late_100_source 0 pulse(0 {vdd} 2100p 70p 70p 4.93n 10n)
xref_late_100_clock ref_source ref_late_100 vdd vss bench_clock
xlate_100_clock fb_late_100_source fb_late_100 vdd vss bench_clock
xlate_100 ref_late_100 fb_late_100 rst_n up_late_100 dn_late_100 wide_late_100 outside_late_100 vctrl vbn vdd vss bench_case
vfb_late_125 fb_late_125_source 0 pulse(0 {vdd} 2125p 70p 70p 4.93n 10n)
xref_late_125_clock ref_source ref_late_125 vdd vss bench_clock
xlate_125_clock fb_late_125_source fb_late_125 vdd vss bench_clock
xlate_125 ref_late_125 fb_late_125 rst_n up_late_125 dn_late_125 wide_late_125 outside_late_125 vctrl vbn vdd vss bench_case
vfb_late_150 fb_late_150_source 0 pulse(0 {vdd} 2150p 70p 70p 4.93n 10n)
xref_late_150_clock ref_source ref_late_150 vdd vss bench_clock
xlate_150_clock fb_late_150_source fb_late_150 vdd vss bench_clock
xlate_150 ref_late_150 fb_late_150 rst_n up_late_150 dn_late_150 wide_late_150 outside_late_150 vctrl vbn vdd vss bench_case
vfb_late_200 fb_late_200_source 0 pulse(0 {vdd} 2200p 70p 70p 4.93n 10n)
xref_late_200_clock ref_source ref_late_200 vdd vss bench_clock
xlate_200_clock fb_late_200_source fb_late_200 vdd vss bench_clock
xlate_200 ref_late_200 fb_late_200 rst_n up_late_200 dn_late_200 wide_late_200 outside_late_200 vctrl vbn vdd vss bench_case
vfb_early_50 fb_early_50_source 0 pulse(0 {vdd} 1950p 70p 70p 4.93n 10n)
xref_early_50_clock ref_source ref_early_50 vdd vss bench_clock
xearly_50_clock fb_early_50_source fb_early_50 vdd vss bench_clock
xearly_50 ref_early_50 fb_early_50 rst_n up_early_50 dn_early_50 wide_early_50 outside_early_50 vctrl vbn vdd vss bench_case
vfb_early_75 fb_early_75_source 0 pulse(0 {vdd} 1925p 70p 70p 4.93n 10n)
xref_early_75_clock ref_source ref_early_75 vdd vss bench_clock
xearly_75_clock fb_early_75_source fb_early_75 vdd vss bench_clock
xearly_75 ref_early_75 fb_early_75 rst_n up_early_75 dn_early_75 wide_early_75 outside_early_75 vctrl vbn vdd vss bench_case
vfb_early_100 fb_early_100_source 0 pulse(0 {vdd} 1900p 70p 70p 4.93n 10n)
xref_early_100_clock ref_source ref_early_100 vdd vss bench_clock
xearly_100_clock fb_early_100_source fb_early_100 vdd vss bench_clock
xearly_100 ref_early_100 fb_early_100 rst_n up_early_100 dn_early_100 wide_early_100 outside_early_100 vctrl vbn vdd vss bench_case
vfb_early_125 fb_early_125_source 0 pulse(0 {vdd} 1875p 70p 70p 4.93n 10n)
xref_early_125_clock ref_source ref_early_125 vdd vss bench_clock
xearly_125_clock fb_early_125_source fb_early_125 vdd vss bench_clock
xearly_125 ref_early_125 fb_early_125 rst_n up_early_125 dn_early_125 wide_early_125 outside_early_125 vctrl vbn vdd vss bench_case
vfb_early_150 fb_early_150_source 0 pulse(0 {vdd} 1850p 70p 70p 4.93n 10n)
xref_early_150_clock ref_source ref_early_150 vdd vss bench_clock
xearly_150_clock fb_early_150_source fb_early_150 vdd vss bench_clock
xearly_150 ref_early_150 fb_early_150 rst_n up_early_150 dn_early_150 wide_early_150 outside_early_150 vctrl vbn vdd vss bench_case
vfb_early_200 fb_early_200_source 0 pulse(0 {vdd} 1800p 70p 70p 4.93n 10n)
xref_early_200_clock ref_source ref_early_200 vdd vss bench_clock
xearly_200_clock fb_early_200_source fb_early_200 vdd vss bench_clock
xearly_200 ref_early_200 fb_early_200 rst_n up_early_200 dn_early_200 wide_early_200 outside_early_200 vctrl vbn vdd vss bench_case

.csparam half={vdd/2}
.csparam clock_high={0.95*vdd}
.option method=trap
.tran 20p 35n

.control
set num_threads=1
run

* WIDE FLAG BEFORE THE LAST REFERENCE EDGE
meas tran wide_late_v find v(wide_late) at=31n
meas tran wide_early_v find v(wide_early) at=31n
meas tran wide_lock_v find v(wide_lock) at=31n
let wide_late = 0
let wide_early = 0
let wide_lock = 0
if wide_late_v > half
  let wide_late = 1
end
if wide_early_v > half
  let wide_early = 1
end
if wide_lock_v > half
  let wide_lock = 1
end
echo "wide_late = $&wide_late"
echo "wide_early = $&wide_early"
echo "wide_lock = $&wide_lock"

* OUTSIDE FLAG BEFORE THE LAST REFERENCE EDGE
meas tran outside_lock_v find v(outside_lock) at=31n
meas tran outside_late_50_v find v(outside_late_50) at=31n
meas tran outside_late_75_v find v(outside_late_75) at=31n
meas tran outside_late_100_v find v(outside_late_100) at=31n
meas tran outside_late_125_v find v(outside_late_125) at=31n
meas tran outside_late_150_v find v(outside_late_150) at=31n
meas tran outside_late_200_v find v(outside_late_200) at=31n
meas tran outside_early_50_v find v(outside_early_50) at=31n
meas tran outside_early_75_v find v(outside_early_75) at=31n
meas tran outside_early_100_v find v(outside_early_100) at=31n
meas tran outside_early_125_v find v(outside_early_125) at=31n
meas tran outside_early_150_v find v(outside_early_150) at=31n
meas tran outside_early_200_v find v(outside_early_200) at=31n
let raised_lock = 0
if outside_lock_v gt half
  let raised_lock = 1
end
let raised_late_50 = 0
if outside_late_50_v gt half
  let raised_late_50 = 1
end
let raised_late_75 = 0
if outside_late_75_v gt half
  let raised_late_75 = 1
end
let raised_late_100 = 0
if outside_late_100_v gt half
  let raised_late_100 = 1
end
let raised_late_125 = 0
if outside_late_125_v gt half
  let raised_late_125 = 1
end
let raised_late_150 = 0
if outside_late_150_v gt half
  let raised_late_150 = 1
end
let raised_late_200 = 0
if outside_late_200_v gt half
  let raised_late_200 = 1
end
let raised_early_50 = 0
if outside_early_50_v gt half
  let raised_early_50 = 1
end
let raised_early_75 = 0
if outside_early_75_v gt half
  let raised_early_75 = 1
end
let raised_early_100 = 0
if outside_early_100_v gt half
  let raised_early_100 = 1
end
let raised_early_125 = 0
if outside_early_125_v gt half
  let raised_early_125 = 1
end
let raised_early_150 = 0
if outside_early_150_v gt half
  let raised_early_150 = 1
end
let raised_early_200 = 0
if outside_early_200_v gt half
  let raised_early_200 = 1
end
let outside_late = raised_late_200
let outside_early = raised_early_200
let outside_lock = raised_lock
echo "outside_late = $&outside_late"
echo "outside_early = $&outside_early"
echo "outside_lock = $&outside_lock"

* WINDOW TRIP POINTS
* The flags bracket the trip between two offsets. Inside that bracket the trip is interpolated on the window flip-flop's first node, read when its clock has risen to 95% of the supply, at the offset where that node would reach mid-supply.
meas tran sample_late_50 find v(xlate_50.xpfd.lag_x) when v(fb_late_50)=$&clock_high rise=1 td=20n
meas tran sample_late_75 find v(xlate_75.xpfd.lag_x) when v(fb_late_75)=$&clock_high rise=1 td=20n
meas tran sample_late_100 find v(xlate_100.xpfd.lag_x) when v(fb_late_100)=$&clock_high rise=1 td=20n
meas tran sample_late_125 find v(xlate_125.xpfd.lag_x) when v(fb_late_125)=$&clock_high rise=1 td=20n
meas tran sample_late_150 find v(xlate_150.xpfd.lag_x) when v(fb_late_150)=$&clock_high rise=1 td=20n
meas tran sample_late_200 find v(xlate_200.xpfd.lag_x) when v(fb_late_200)=$&clock_high rise=1 td=20n
meas tran sample_early_50 find v(xearly_50.xpfd.lead_x) when v(ref_early_50)=$&clock_high rise=1 td=20n
meas tran sample_early_75 find v(xearly_75.xpfd.lead_x) when v(ref_early_75)=$&clock_high rise=1 td=20n
meas tran sample_early_100 find v(xearly_100.xpfd.lead_x) when v(ref_early_100)=$&clock_high rise=1 td=20n
meas tran sample_early_125 find v(xearly_125.xpfd.lead_x) when v(ref_early_125)=$&clock_high rise=1 td=20n
meas tran sample_early_150 find v(xearly_150.xpfd.lead_x) when v(ref_early_150)=$&clock_high rise=1 td=20n
meas tran sample_early_200 find v(xearly_200.xpfd.lead_x) when v(ref_early_200)=$&clock_high rise=1 td=20n

let window_late_ps = 200
if raised_late_150 eq 0 and raised_late_200 eq 1
  let window_late_ps = 150 + 50*(half - sample_late_150)/(sample_late_200 - sample_late_150)
  if window_late_ps lt 150
    let window_late_ps = 150
  end
  if window_late_ps gt 200
    let window_late_ps = 200
  end
end
if raised_late_125 eq 0 and raised_late_150 eq 1
  let window_late_ps = 125 + 25*(half - sample_late_125)/(sample_late_150 - sample_late_125)
  if window_late_ps lt 125
    let window_late_ps = 125
  end
  if window_late_ps gt 150
    let window_late_ps = 150
  end
end
if raised_late_100 eq 0 and raised_late_125 eq 1
  let window_late_ps = 100 + 25*(half - sample_late_100)/(sample_late_125 - sample_late_100)
  if window_late_ps lt 100
    let window_late_ps = 100
  end
  if window_late_ps gt 125
    let window_late_ps = 125
  end
end
if raised_late_75 eq 0 and raised_late_100 eq 1
  let window_late_ps = 75 + 25*(half - sample_late_75)/(sample_late_100 - sample_late_75)
  if window_late_ps lt 75
    let window_late_ps = 75
  end
  if window_late_ps gt 100
    let window_late_ps = 100
  end
end
if raised_late_50 eq 0 and raised_late_75 eq 1
  let window_late_ps = 50 + 25*(half - sample_late_50)/(sample_late_75 - sample_late_50)
  if window_late_ps lt 50
    let window_late_ps = 50
  end
  if window_late_ps gt 75
    let window_late_ps = 75
  end
end
if raised_late_50 eq 1
  let window_late_ps = 50
end
echo "window_late_ps = $&window_late_ps"

let window_early_ps = 200
if raised_early_150 eq 0 and raised_early_200 eq 1
  let window_early_ps = 150 + 50*(half - sample_early_150)/(sample_early_200 - sample_early_150)
  if window_early_ps lt 150
    let window_early_ps = 150
  end
  if window_early_ps gt 200
    let window_early_ps = 200
  end
end
if raised_early_125 eq 0 and raised_early_150 eq 1
  let window_early_ps = 125 + 25*(half - sample_early_125)/(sample_early_150 - sample_early_125)
  if window_early_ps lt 125
    let window_early_ps = 125
  end
  if window_early_ps gt 150
    let window_early_ps = 150
  end
end
if raised_early_100 eq 0 and raised_early_125 eq 1
  let window_early_ps = 100 + 25*(half - sample_early_100)/(sample_early_125 - sample_early_100)
  if window_early_ps lt 100
    let window_early_ps = 100
  end
  if window_early_ps gt 125
    let window_early_ps = 125
  end
end
if raised_early_75 eq 0 and raised_early_100 eq 1
  let window_early_ps = 75 + 25*(half - sample_early_75)/(sample_early_100 - sample_early_75)
  if window_early_ps lt 75
    let window_early_ps = 75
  end
  if window_early_ps gt 100
    let window_early_ps = 100
  end
end
if raised_early_50 eq 0 and raised_early_75 eq 1
  let window_early_ps = 50 + 25*(half - sample_early_50)/(sample_early_75 - sample_early_50)
  if window_early_ps lt 50
    let window_early_ps = 50
  end
  if window_early_ps gt 75
    let window_early_ps = 75
  end
end
if raised_early_50 eq 1
  let window_early_ps = 50
end
echo "window_early_ps = $&window_early_ps"

* LOCK PULSES
meas tran up_width trig v(up_lock) val=$&half rise=1 td=20n targ v(up_lock) val=$&half fall=1 td=20n
meas tran dn_width trig v(dn_lock) val=$&half rise=1 td=20n targ v(dn_lock) val=$&half fall=1 td=20n
let up_pulse_ps = up_width*1e12
let dn_pulse_ps = dn_width*1e12
let pulse_difference_ps = up_pulse_ps - dn_pulse_ps
echo "up_pulse_ps = $&up_pulse_ps"
echo "dn_pulse_ps = $&dn_pulse_ps"
echo "pulse_difference_ps = $&pulse_difference_ps"

* COMPLEMENT SKEW
meas tran up_rise when v(up_lock)=$&half rise=1 td=20n
meas tran upb_fall when v(xlock.upb)=$&half fall=1 td=20n
meas tran dn_rise when v(dn_lock)=$&half rise=1 td=20n
meas tran dnb_fall when v(xlock.dnb)=$&half fall=1 td=20n
let up_skew_ps = (upb_fall - up_rise)*1e12
let dn_skew_ps = (dnb_fall - dn_rise)*1e12
meas tran up_fall when v(up_lock)=$&half fall=1 td=20n
meas tran upb_rise when v(xlock.upb)=$&half rise=1 td=20n
meas tran dn_fall when v(dn_lock)=$&half fall=1 td=20n
meas tran dnb_rise when v(xlock.dnb)=$&half rise=1 td=20n
let up_fall_skew_ps = (upb_rise - up_fall)*1e12
let dn_fall_skew_ps = (dnb_rise - dn_fall)*1e12
echo "up_skew_ps = $&up_skew_ps"
echo "dn_skew_ps = $&dn_skew_ps"
echo "up_fall_skew_ps = $&up_fall_skew_ps"
echo "dn_fall_skew_ps = $&dn_fall_skew_ps"

* WIDE WINDOW
* The window is the time from the up edge until the watch node crosses mid-supply in the late case.
meas tran late_up_edge when v(up_late)=$&half rise=1 td=20n
meas tran late_watch_edge when v(xlate.xpfd.up_long_b)=$&half fall=1 td=20n
let wide_window_ps = (late_watch_edge - late_up_edge)*1e12
echo "wide_window_ps = $&wide_window_ps"
.endc
.end
