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

* LOOP WITHOUT THE RING
* Pump 1 reaches C1 (code 3) through a 0 V meter so that the charge of each cycle can be integrated.
* Pump 2 is four cells into vbp as in pll_core, so the PFD sees its real load.
.subckt bench_loop ref fb rst_n vctrl vbn vbp vdd vss
xpfd ref fb rst_n up upb dn dnb wide outside vdd vss pfd
xpump1 up upb dn dnb pump vctrl vbn vss vdd vss charge_pump
vmeter pump vctrl 0
xpump2_0 up upb dn dnb vbp vctrl vbn vss vdd vss charge_pump
xpump2_1 up upb dn dnb vbp vctrl vbn vss vdd vss charge_pump
xpump2_2 up upb dn dnb vbp vctrl vbn vss vdd vss charge_pump
xpump2_3 up upb dn dnb vbp vctrl vbn vss vdd vss charge_pump
xcap vctrl vdd vdd vss vdd vss loop_cap
xbias vctrl vss vbn vbp vdd vss bias_gen
.ends bench_loop

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* RESET RELEASED BEFORE THE FIRST EDGE
vrst rst_source 0 pwl(0 0 1n 0 1.07n {vdd})
xrst rst_source rst_n vdd vss bench_clock

* 50 MHZ LOOP
* The first cycle already gives the settled charge, so feedback is 100 ps early on the first edge and 100 ps late on the second.
vref50 ref50_source 0 pulse(0 {vdd} 2n 70p 70p 9.93n 20n)
vfb50 fb50_source 0 pwl(0 0 1.9n 0 1.97n {vdd} 11.9n {vdd} 11.97n 0 22.1n 0 22.17n {vdd} 32.1n {vdd} 32.17n 0)
xref50 ref50_source ref50 vdd vss bench_clock
xfb50 fb50_source fb50 vdd vss bench_clock
xloop50 ref50 fb50 rst_n vctrl50 vbn50 vbp50 vdd vss bench_loop

* 100 MHZ LOOP
* Early and late edges come first, then two cycles with aligned edges.
vref100 ref100_source 0 pulse(0 {vdd} 2n 70p 70p 4.93n 10n)
vfb100 fb100_source 0 pwl(0 0 1.9n 0 1.97n {vdd} 6.9n {vdd} 6.97n 0 12.1n 0 12.17n {vdd} 17.1n {vdd} 17.17n 0
+ 22n 0 22.07n {vdd} 27n {vdd} 27.07n 0 32n 0 32.07n {vdd} 37n {vdd} 37.07n 0)
xref100 ref100_source ref100 vdd vss bench_clock
xfb100 fb100_source fb100 vdd vss bench_clock
xloop100 ref100 fb100 rst_n vctrl100 vbn100 vbp100 vdd vss bench_loop
* No ring: the static phase error is the pumps' and the PFD's, and the vbp ripple in lock, for
* which the ring once ran here, is the model bench's spur row. Without it a run takes about half
* the CPU, and the error at 100 MHz moved by 0.3 ps at tt (sample 1: 18.31 ps with the ring,
* 18.59 ps without, hand runs of the same deck).
.ic v(vctrl50)={vdd/2} v(vctrl100)={vdd/2}

* At tt, reltol 1e-4 gives the static phase error within 0.4 ps of 1e-5 in half the time, while 1e-3 moves it by 3 to 4 ps.
.option method=trap reltol=1e-4
.tran 20p 41n 0 25p

.control
set num_threads=1
run

* CHARGE OF ONE CYCLE
meas tran q50_early integ i(v.xloop50.vmeter) from=1n to=21n
meas tran q50_late integ i(v.xloop50.vmeter) from=21n to=41n
meas tran q100_early integ i(v.xloop100.vmeter) from=1n to=11n
meas tran q100_late integ i(v.xloop100.vmeter) from=11n to=21n

* ZERO CHARGE BY LINEAR INTERPOLATION
let spe50 = -100 - q50_early*200/(q50_late - q50_early)
let spe100 = -100 - q100_early*200/(q100_late - q100_early)

* REST CURRENT BETWEEN PULSES
meas tran rest50_early avg i(v.xloop50.vmeter) from=5n to=20n
meas tran rest50_late avg i(v.xloop50.vmeter) from=25n to=40n
meas tran rest100_early avg i(v.xloop100.vmeter) from=5n to=10.5n
meas tran rest100_late avg i(v.xloop100.vmeter) from=15n to=20.5n
let rest50 = (rest50_early + rest50_late)*0.5e9
let rest100 = (rest100_early + rest100_late)*0.5e9

echo "static_phase_error_ps = $&spe50"
echo "rest_current_50_na = $&rest50"
echo "static_phase_error_ps = $&spe100"
echo "rest_current_100_na = $&rest100"

* CPU TIME OF THIS RUN
shell python3 $ROOT/benches/cpu_minutes.py
.endc
.end
