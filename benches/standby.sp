Hoysel standby bench: drift of the held vctrl with pump 1 in hold and the bias generator powered down

* VCTRL NODE OF PLL_CORE IN STANDBY
* The PFD rests in reset, so up and dn are low. Pump 1 and the four pump-2 cells are in hold, the
* bias generator is powered down and the preset is off, as in pll_core.
.subckt bench_standby vctrl band0 band1 band2 vdd vss
xpump1 vss vdd vss vdd vctrl vctrl vbn vdd vdd vss charge_pump
xpump2_0 vss vdd vss vdd vbp vctrl vbn vdd vdd vss charge_pump
xpump2_1 vss vdd vss vdd vbp vctrl vbn vdd vdd vss charge_pump
xpump2_2 vss vdd vss vdd vbp vctrl vbn vdd vdd vss charge_pump
xpump2_3 vss vdd vss vdd vbp vctrl vbn vdd vdd vss charge_pump
xcap vctrl band0 band1 band2 vdd vss loop_cap
xbias vctrl vdd vbn vbp vdd vss bias_gen
xpreset vss vss vctrl vdd vss preset
.ends bench_standby

* VCTRL NODE OF PLL_CORE HOLDING ON A LOST REFERENCE
* A stopped reference leaves the PFD with DN high and UP low. The logic holds every pump, the
* bias keeps running and the preset is off, as in pll_core after lock.
.subckt bench_hold vctrl band0 band1 band2 vdd vss
xpump1 vss vdd vdd vss vctrl vctrl vbn vdd vdd vss charge_pump
xpump2_0 vss vdd vdd vss vbp vctrl vbn vdd vdd vss charge_pump
xpump2_1 vss vdd vdd vss vbp vctrl vbn vdd vdd vss charge_pump
xpump2_2 vss vdd vdd vss vbp vctrl vbn vdd vdd vss charge_pump
xpump2_3 vss vdd vdd vss vbp vctrl vbn vdd vdd vss charge_pump
xcap vctrl band0 band1 band2 vdd vss loop_cap
xbias vctrl vss vbn vbp vdd vss bias_gen
xpreset vss vss vctrl vdd vss preset
.ends bench_hold

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CODE 7 AND CODE 0 FROM THE LOCKED LEVEL
xcode7 code7 vdd vdd vdd vdd vss bench_standby
xcode0 code0 vss vss vss vdd vss bench_standby
.ic v(code7)={vdd/2} v(code0)={vdd/2}

* HOLD FROM THE LOCKED LEVEL, CODE 0 AND CODE 7
* The drift is taken from the .ic level, not from the first point, so a failed operating point
* whose fallback drops the .ic shows as a large drift.
.param hold_start = 0.94
.csparam hold_level = {hold_start}
xhold0 hold0 vss vss vss vdd vss bench_hold
xhold7 hold7 vdd vdd vdd vdd vss bench_hold
.ic v(hold0)={hold_start} v(hold7)={hold_start}

* CLOSE ONE BAND STEP SLOWER THAN THE PRESET
* The search leaves code 7's plates at vdd, the loop closes at code 0 and settles 0.15 V above the
* middle preset (band 0 at ss_hot), or 0.15 V below it. The switched-off plates follow vctrl, and
* whatever leaks off them has to come from pump 1, here the source that holds vctrl.
vclose_code close_code 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rclose_code close_code close_band 1k
vup up_source 0 pwl(0 {vdd/2} 200n {vdd/2} 700n {vdd/2 + 0.15})
rup up_source up_vctrl 1k
xclose_up up_vctrl close_band close_band close_band vdd vss loop_cap
vdown down_source 0 pwl(0 {vdd/2} 200n {vdd/2} 700n {vdd/2 - 0.15})
rdown down_source down_vctrl 1k
xclose_down down_vctrl close_band close_band close_band vdd vss loop_cap

* Nothing switches in the drift run, so the step may grow to 2 us once the start has settled.
.option method=trap reltol=1e-4
.tran 10n 1m 0 2u

.control
set num_threads=1
run
foreach code code7 code0
  meas tran start_$code find v($code) at=0
  meas tran at10us_$code find v($code) at=10u
  meas tran at1ms_$code find v($code) at=1m
  let drift10_$code = (at10us_$code - start_$code)*1e3
  let drift1m_$code = (at1ms_$code - start_$code)*1e3
end
echo "code7_drift_10us_mv = $&drift10_code7"
echo "code7_drift_1ms_mv = $&drift1m_code7"
echo "code0_drift_10us_mv = $&drift10_code0"
echo "code0_drift_1ms_mv = $&drift1m_code0"

* Leak off the plates 1 us and 4 us after the close, in nA drawn from the holding source
tran 2n 5u 0 20n
meas tran up_1us find i(vup) at=1.7u
meas tran up_4us find i(vup) at=4.7u
meas tran down_1us find i(vdown) at=1.7u
meas tran down_4us find i(vdown) at=4.7u
let up_leak = up_1us * 1e9
let down_leak = down_1us * 1e9
let close_leak = max(abs(up_1us), abs(down_1us)) * 1e9
let close_leak_4us = max(abs(up_4us), abs(down_4us)) * 1e9
echo "close_up_leak_1us_na = $&up_leak"
echo "close_down_leak_1us_na = $&down_leak"
echo "close_leak_1us_na = $&close_leak"
echo "close_leak_4us_na = $&close_leak_4us"

* Hold on a lost reference, in mV over the first 3 us of the same run
foreach code hold0 hold7
  meas tran at3us_$code find v($code) at=3u
  meas tran high_$code max v($code) from=0 to=3u
  meas tran low_$code min v($code) from=0 to=3u
  let drift_$code = (at3us_$code - hold_level)*1e3
  let rise_$code = (high_$code - hold_level)*1e3
  let fall_$code = (low_$code - hold_level)*1e3
end
echo "ref_loss_hold_drift_mv = $&drift_hold0"
echo "ref_loss_hold_rise_mv = $&rise_hold0"
echo "ref_loss_hold_fall_mv = $&fall_hold0"
echo "ref_loss_hold_drift_code7_mv = $&drift_hold7"

* CPU TIME OF THIS RUN
shell python3 $ROOT/benches/cpu_minutes.py
.endc
.end
