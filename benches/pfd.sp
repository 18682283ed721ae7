Hoysel PFD bench: late, early and aligned feedback at 100 MHz, the wide flag, the lock pulses and the outside flag in lock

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

* WIDE AND LOCK CASES
xlate ref_late fb_late rst_n up_late dn_late wide_late outside_wide_late vctrl vbn vdd vss bench_case
xearly ref_early fb_early rst_n up_early dn_early wide_early outside_wide_early vctrl vbn vdd vss bench_case
xlock ref_lock fb_lock rst_n up_lock dn_lock wide_lock outside_lock vctrl vbn vdd vss bench_case

.csparam half={vdd/2}
.csparam clock_high={0.95*vdd}
.option method=trap
.tran 20p 20n

.control
set num_threads=1
run

* WIDE FLAG BEFORE THE LAST REFERENCE EDGE
meas tran wide_late_v find v(wide_late) at=19n
meas tran wide_early_v find v(wide_early) at=19n
meas tran wide_lock_v find v(wide_lock) at=19n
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
meas tran outside_lock_v find v(outside_lock) at=19n
let raised_lock = 0
if outside_lock_v gt half
  let raised_lock = 1
end
let outside_lock = raised_lock
echo "outside_lock = $&outside_lock"

* LOCK PULSES
meas tran up_width trig v(up_lock) val=$&half rise=1 td=10n targ v(up_lock) val=$&half fall=1 td=10n
meas tran dn_width trig v(dn_lock) val=$&half rise=1 td=10n targ v(dn_lock) val=$&half fall=1 td=10n
let up_pulse_ps = up_width*1e12
let dn_pulse_ps = dn_width*1e12
let pulse_difference_ps = up_pulse_ps - dn_pulse_ps
echo "up_pulse_ps = $&up_pulse_ps"
echo "dn_pulse_ps = $&dn_pulse_ps"
echo "pulse_difference_ps = $&pulse_difference_ps"

* COMPLEMENT SKEW
meas tran up_rise when v(up_lock)=$&half rise=1 td=10n
meas tran upb_fall when v(xlock.upb)=$&half fall=1 td=10n
meas tran dn_rise when v(dn_lock)=$&half rise=1 td=10n
meas tran dnb_fall when v(xlock.dnb)=$&half fall=1 td=10n
let up_skew_ps = (upb_fall - up_rise)*1e12
let dn_skew_ps = (dnb_fall - dn_rise)*1e12
meas tran up_fall when v(up_lock)=$&half fall=1 td=10n
meas tran upb_rise when v(xlock.upb)=$&half rise=1 td=10n
meas tran dn_fall when v(dn_lock)=$&half fall=1 td=10n
meas tran dnb_rise when v(xlock.dnb)=$&half rise=1 td=10n
let up_fall_skew_ps = (upb_rise - up_fall)*1e12
let dn_fall_skew_ps = (dnb_rise - dn_fall)*1e12
echo "up_skew_ps = $&up_skew_ps"
echo "dn_skew_ps = $&dn_skew_ps"
echo "up_fall_skew_ps = $&up_fall_skew_ps"
echo "dn_fall_skew_ps = $&dn_fall_skew_ps"

* WIDE WINDOW
* The window is the time from the up edge until the watch node crosses mid-supply in the late case.
meas tran late_up_edge when v(up_late)=$&half rise=1 td=10n
meas tran late_watch_edge when v(xlate.xpfd.up_long_b)=$&half fall=1 td=10n
let wide_window_ps = (late_watch_edge - late_up_edge)*1e12
echo "wide_window_ps = $&wide_window_ps"

* CPU TIME OF THIS RUN
shell python3 $ROOT/benches/cpu_minutes.py
.endc
.end

