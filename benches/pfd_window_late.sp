Hoysel PFD bench: the lock window with the feedback late by 55 to 200 ps at 100 MHz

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

* CLOCK
vref ref_source 0 pulse(0 {vdd} 2n 70p 70p 4.93n 10n)

* WINDOW CASES
* Feedback late by each offset in ps, every case with its own drivers.
vfb_late_55 fb_late_55_source 0 pulse(0 {vdd} 2055p 70p 70p 4.93n 10n)
xref_late_55_clock ref_source ref_late_55 vdd vss bench_clock
xlate_55_clock fb_late_55_source fb_late_55 vdd vss bench_clock
xlate_55 ref_late_55 fb_late_55 rst_n up_late_55 dn_late_55 wide_late_55 outside_late_55 vctrl vbn vdd vss bench_case
vfb_late_75 fb_late_75_source 0 pulse(0 {vdd} 2075p 70p 70p 4.93n 10n)
xref_late_75_clock ref_source ref_late_75 vdd vss bench_clock
xlate_75_clock fb_late_75_source fb_late_75 vdd vss bench_clock
xlate_75 ref_late_75 fb_late_75 rst_n up_late_75 dn_late_75 wide_late_75 outside_late_75 vctrl vbn vdd vss bench_case
vfb_late_90 fb_late_90_source 0 pulse(0 {vdd} 2090p 70p 70p 4.93n 10n)
xref_late_90_clock ref_source ref_late_90 vdd vss bench_clock
xlate_90_clock fb_late_90_source fb_late_90 vdd vss bench_clock
xlate_90 ref_late_90 fb_late_90 rst_n up_late_90 dn_late_90 wide_late_90 outside_late_90 vctrl vbn vdd vss bench_case
vfb_late_105 fb_late_105_source 0 pulse(0 {vdd} 2105p 70p 70p 4.93n 10n)
xref_late_105_clock ref_source ref_late_105 vdd vss bench_clock
xlate_105_clock fb_late_105_source fb_late_105 vdd vss bench_clock
xlate_105 ref_late_105 fb_late_105 rst_n up_late_105 dn_late_105 wide_late_105 outside_late_105 vctrl vbn vdd vss bench_case
vfb_late_120 fb_late_120_source 0 pulse(0 {vdd} 2120p 70p 70p 4.93n 10n)
xref_late_120_clock ref_source ref_late_120 vdd vss bench_clock
xlate_120_clock fb_late_120_source fb_late_120 vdd vss bench_clock
xlate_120 ref_late_120 fb_late_120 rst_n up_late_120 dn_late_120 wide_late_120 outside_late_120 vctrl vbn vdd vss bench_case
vfb_late_135 fb_late_135_source 0 pulse(0 {vdd} 2135p 70p 70p 4.93n 10n)
xref_late_135_clock ref_source ref_late_135 vdd vss bench_clock
xlate_135_clock fb_late_135_source fb_late_135 vdd vss bench_clock
xlate_135 ref_late_135 fb_late_135 rst_n up_late_135 dn_late_135 wide_late_135 outside_late_135 vctrl vbn vdd vss bench_case
vfb_late_200 fb_late_200_source 0 pulse(0 {vdd} 2200p 70p 70p 4.93n 10n)
xref_late_200_clock ref_source ref_late_200 vdd vss bench_clock
xlate_200_clock fb_late_200_source fb_late_200 vdd vss bench_clock
xlate_200 ref_late_200 fb_late_200 rst_n up_late_200 dn_late_200 wide_late_200 outside_late_200 vctrl vbn vdd vss bench_case

.csparam half={vdd/2}
.csparam clock_high={0.95*vdd}
.option method=trap
.tran 20p 20n

.control
set num_threads=1
run

* OUTSIDE FLAG BEFORE THE LAST REFERENCE EDGE
meas tran outside_late_55_v find v(outside_late_55) at=19n
meas tran outside_late_75_v find v(outside_late_75) at=19n
meas tran outside_late_90_v find v(outside_late_90) at=19n
meas tran outside_late_105_v find v(outside_late_105) at=19n
meas tran outside_late_120_v find v(outside_late_120) at=19n
meas tran outside_late_135_v find v(outside_late_135) at=19n
meas tran outside_late_200_v find v(outside_late_200) at=19n
let raised_late_55 = 0
if outside_late_55_v gt half
  let raised_late_55 = 1
end
let raised_late_75 = 0
if outside_late_75_v gt half
  let raised_late_75 = 1
end
let raised_late_90 = 0
if outside_late_90_v gt half
  let raised_late_90 = 1
end
let raised_late_105 = 0
if outside_late_105_v gt half
  let raised_late_105 = 1
end
let raised_late_120 = 0
if outside_late_120_v gt half
  let raised_late_120 = 1
end
let raised_late_135 = 0
if outside_late_135_v gt half
  let raised_late_135 = 1
end
let raised_late_200 = 0
if outside_late_200_v gt half
  let raised_late_200 = 1
end
let outside_late = raised_late_200
echo "outside_late = $&outside_late"

* WINDOW TRIP POINTS
* The flags bracket the trip between two offsets. Inside the bracket the trip is interpolated on the first node of the window flip-flop, read when its clock reaches 95% of the supply, at the offset where that node would reach mid-supply.
* That node rises slowly at first, so the interpolation reads a few ps high, and past 135 ps the bracket is wide and reads higher still.
* A flag already raised at 55 ps prints 55, and one still low at 200 ps prints 200, both outside the row's limits.
meas tran sample_late_55 find v(xlate_55.xpfd.lag_x) when v(fb_late_55)=$&clock_high rise=1 td=10n
meas tran sample_late_75 find v(xlate_75.xpfd.lag_x) when v(fb_late_75)=$&clock_high rise=1 td=10n
meas tran sample_late_90 find v(xlate_90.xpfd.lag_x) when v(fb_late_90)=$&clock_high rise=1 td=10n
meas tran sample_late_105 find v(xlate_105.xpfd.lag_x) when v(fb_late_105)=$&clock_high rise=1 td=10n
meas tran sample_late_120 find v(xlate_120.xpfd.lag_x) when v(fb_late_120)=$&clock_high rise=1 td=10n
meas tran sample_late_135 find v(xlate_135.xpfd.lag_x) when v(fb_late_135)=$&clock_high rise=1 td=10n
meas tran sample_late_200 find v(xlate_200.xpfd.lag_x) when v(fb_late_200)=$&clock_high rise=1 td=10n

let window_late_ps = 200
if raised_late_135 eq 0 and raised_late_200 eq 1
  let window_late_ps = 135 + 65*(half - sample_late_135)/(sample_late_200 - sample_late_135)
  if window_late_ps lt 135
    let window_late_ps = 135
  end
  if window_late_ps gt 200
    let window_late_ps = 200
  end
end
if raised_late_120 eq 0 and raised_late_135 eq 1
  let window_late_ps = 120 + 15*(half - sample_late_120)/(sample_late_135 - sample_late_120)
  if window_late_ps lt 120
    let window_late_ps = 120
  end
  if window_late_ps gt 135
    let window_late_ps = 135
  end
end
if raised_late_105 eq 0 and raised_late_120 eq 1
  let window_late_ps = 105 + 15*(half - sample_late_105)/(sample_late_120 - sample_late_105)
  if window_late_ps lt 105
    let window_late_ps = 105
  end
  if window_late_ps gt 120
    let window_late_ps = 120
  end
end
if raised_late_90 eq 0 and raised_late_105 eq 1
  let window_late_ps = 90 + 15*(half - sample_late_90)/(sample_late_105 - sample_late_90)
  if window_late_ps lt 90
    let window_late_ps = 90
  end
  if window_late_ps gt 105
    let window_late_ps = 105
  end
end
if raised_late_75 eq 0 and raised_late_90 eq 1
  let window_late_ps = 75 + 15*(half - sample_late_75)/(sample_late_90 - sample_late_75)
  if window_late_ps lt 75
    let window_late_ps = 75
  end
  if window_late_ps gt 90
    let window_late_ps = 90
  end
end
if raised_late_55 eq 0 and raised_late_75 eq 1
  let window_late_ps = 55 + 20*(half - sample_late_55)/(sample_late_75 - sample_late_55)
  if window_late_ps lt 55
    let window_late_ps = 55
  end
  if window_late_ps gt 75
    let window_late_ps = 75
  end
end
if raised_late_55 eq 1
  let window_late_ps = 55
end
echo "window_late_ps = $&window_late_ps"


* CPU TIME OF THIS RUN
shell python3 $ROOT/benches/cpu_minutes.py
.endc
.end

