Hoysel PFD and pump bench: static phase error at 50 and 100 MHz, vbp ripple in lock

* CLOCK DRIVERS
.subckt bench_inverter in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_inverter

.subckt bench_clock source out vdd vss
x1 source middle vdd vss bench_inverter
x2 middle out vdd vss bench_inverter
.ends bench_clock

* PFD, PUMP 1 AND C1 AT CODE 3
* The pump reaches C1 through a 0 V meter so that the charge of each cycle can be integrated.
.subckt bench_loop ref fb rst_n pump vctrl vdd vss
xpfd ref fb rst_n up upb dn dnb wide vdd vss pfd
xpump up upb dn dnb pump vctrl vbn vss vdd vss charge_pump
vmeter pump vctrl 0
xcap vctrl vdd vdd vss vdd vss loop_cap
xbias vctrl vss vbn vbp vdd vss bias_gen
.ends bench_loop

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* RESET RELEASED BEFORE THE FIRST EDGE
* The operating point leaves the flip-flops half set, so the PFD is held in reset until 1 ns.
vrst rst_source 0 pwl(0 0 1n 0 1.07n {vdd})
xrst rst_source rst_n vdd vss bench_clock

* CLOCKS, FEEDBACK 100 PS EARLY AND 100 PS LATE
vref50 ref50_source 0 pulse(0 {vdd} 2n 70p 70p 9.93n 20n)
vfb50_early fb50_early_source 0 pulse(0 {vdd} 1.9n 70p 70p 9.93n 20n)
vfb50_late fb50_late_source 0 pulse(0 {vdd} 2.1n 70p 70p 9.93n 20n)
vref100 ref100_source 0 pulse(0 {vdd} 2n 70p 70p 4.93n 10n)
vfb100_early fb100_early_source 0 pulse(0 {vdd} 1.9n 70p 70p 4.93n 10n)
vfb100_late fb100_late_source 0 pulse(0 {vdd} 2.1n 70p 70p 4.93n 10n)
xref50 ref50_source ref50 vdd vss bench_clock
xfb50_early fb50_early_source fb50_early vdd vss bench_clock
xfb50_late fb50_late_source fb50_late vdd vss bench_clock
xref100 ref100_source ref100 vdd vss bench_clock
xfb100_early fb100_early_source fb100_early vdd vss bench_clock
xfb100_late fb100_late_source fb100_late vdd vss bench_clock

* LOOPS
xloop50_early ref50 fb50_early rst_n pump50_early vctrl50_early vdd vss bench_loop
xloop50_late ref50 fb50_late rst_n pump50_late vctrl50_late vdd vss bench_loop
xloop100_early ref100 fb100_early rst_n pump100_early vctrl100_early vdd vss bench_loop
xloop100_late ref100 fb100_late rst_n pump100_late vctrl100_late vdd vss bench_loop
.ic v(vctrl50_early)={vdd/2} v(vctrl50_late)={vdd/2} v(vctrl100_early)={vdd/2} v(vctrl100_late)={vdd/2}

* LOCK WITH PUMP 2 ON VBP AND THE RING RUNNING
vref_ripple ref_ripple_source 0 pulse(0 {vdd} 2n 70p 70p 4.93n 10n)
vfb_ripple fb_ripple_source 0 pulse(0 {vdd} 2n 70p 70p 4.93n 10n)
xref_ripple ref_ripple_source ref_ripple vdd vss bench_clock
xfb_ripple fb_ripple_source fb_ripple vdd vss bench_clock
xripple_pfd ref_ripple fb_ripple rst_n ripple_up ripple_upb ripple_dn ripple_dnb wide_ripple vdd vss pfd
xripple_pump1 ripple_up ripple_upb ripple_dn ripple_dnb ripple_vctrl ripple_vctrl ripple_vbn vss vdd vss charge_pump
xripple_pump2_1 ripple_up ripple_upb ripple_dn ripple_dnb ripple_vbp ripple_vctrl ripple_vbn vss vdd vss charge_pump
xripple_pump2_2 ripple_up ripple_upb ripple_dn ripple_dnb ripple_vbp ripple_vctrl ripple_vbn vss vdd vss charge_pump
xripple_pump2_3 ripple_up ripple_upb ripple_dn ripple_dnb ripple_vbp ripple_vctrl ripple_vbn vss vdd vss charge_pump
xripple_pump2_4 ripple_up ripple_upb ripple_dn ripple_dnb ripple_vbp ripple_vctrl ripple_vbn vss vdd vss charge_pump
xripple_pump2_5 ripple_up ripple_upb ripple_dn ripple_dnb ripple_vbp ripple_vctrl ripple_vbn vss vdd vss charge_pump
xripple_pump2_6 ripple_up ripple_upb ripple_dn ripple_dnb ripple_vbp ripple_vctrl ripple_vbn vss vdd vss charge_pump
xripple_pump2_7 ripple_up ripple_upb ripple_dn ripple_dnb ripple_vbp ripple_vctrl ripple_vbn vss vdd vss charge_pump
xripple_pump2_8 ripple_up ripple_upb ripple_dn ripple_dnb ripple_vbp ripple_vctrl ripple_vbn vss vdd vss charge_pump
xripple_cap ripple_vctrl vdd vdd vss vdd vss loop_cap
xripple_bias ripple_vctrl vss ripple_vbn ripple_vbp vdd vss bias_gen
xripple_vco ripple_vbn ripple_vbp vdd vdd vss ripple_p0 ripple_p1 ripple_p2 ripple_p3 ripple_p4 ripple_n0 ripple_n1 ripple_n2 ripple_n3 ripple_n4 vdd vss vco
xripple_load0 ripple_p0 ripple_n0 ripple_load0 ripple_vbn vdd vss d2s
xripple_load1 ripple_p1 ripple_n1 ripple_load1 ripple_vbn vdd vss d2s
xripple_load2 ripple_p2 ripple_n2 ripple_load2 ripple_vbn vdd vss d2s
xripple_load3 ripple_p3 ripple_n3 ripple_load3 ripple_vbn vdd vss d2s
xripple_load4 ripple_p4 ripple_n4 ripple_load4 ripple_vbn vdd vss d2s

* The ring is started off balance because its symmetric operating point never leaves in simulation.
.ic v(ripple_vctrl)={vdd/2} v(ripple_p0)={vdd/2+0.1} v(ripple_n0)={vdd/2-0.1}

.option method=trap reltol=1e-4
* The default reltol leaves about 10 ps of numerical error in the static phase error, so it is tightened here.
.tran 20p 40n 0 25p

.control
set num_threads=1
run

* CHARGE OF ONE SETTLED CYCLE
meas tran q50_early integ i(v.xloop50_early.vmeter) from=17n to=37n
meas tran q50_late integ i(v.xloop50_late.vmeter) from=17n to=37n
meas tran q100_early integ i(v.xloop100_early.vmeter) from=27n to=37n
meas tran q100_late integ i(v.xloop100_late.vmeter) from=27n to=37n

* ZERO CHARGE BY LINEAR INTERPOLATION
let spe50 = -100 - q50_early*200/(q50_late - q50_early)
let spe100 = -100 - q100_early*200/(q100_late - q100_early)

* REST CURRENT BETWEEN PULSES
meas tran rest50_early avg i(v.xloop50_early.vmeter) from=25n to=36n
meas tran rest50_late avg i(v.xloop50_late.vmeter) from=25n to=36n
meas tran rest100_early avg i(v.xloop100_early.vmeter) from=25n to=31.5n
meas tran rest100_late avg i(v.xloop100_late.vmeter) from=25n to=31.5n
let rest50 = (rest50_early + rest50_late)*0.5e9
let rest100 = (rest100_early + rest100_late)*0.5e9

echo "static_phase_error_ps = $&spe50"
echo "rest_current_50_na = $&rest50"
echo "static_phase_error_ps = $&spe100"
echo "rest_current_100_na = $&rest100"

* VBP FUNDAMENTAL AT 100 MHZ
* The slow settling of vbp is removed first, from the means of two halves of the window, because a ramp leaks into the fundamental.
meas tran vbp_first avg v(ripple_vbp) from=28n to=33n
meas tran vbp_second avg v(ripple_vbp) from=33n to=38n
let vbp_flat = v(ripple_vbp) - vbp_first - (vbp_second - vbp_first)*(time - 30.5e-9)/5e-9
let vbp_cos = vbp_flat*cos(2*pi*1e8*time)
let vbp_sin = vbp_flat*sin(2*pi*1e8*time)
meas tran vbp_c integ vbp_cos from=28n to=38n
meas tran vbp_s integ vbp_sin from=28n to=38n
let ripple = 2e8*sqrt(vbp_c^2 + vbp_s^2)*1e3
echo "vbp_ripple_mv = $&ripple"
.endc
.end
