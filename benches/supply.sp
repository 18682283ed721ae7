Hoysel ring frequency after a 50 mV supply step, vctrl held by loop_cap

* SUPPLY WITH A STEP
.param vstep=0.05
vsupply vsrc 0 pwl(0 {vdd} 60n {vdd} 60.2n {vdd - vstep})
rsupply vsrc vdd 0.5

* LOOP AT REST AT THE 800 MHZ POINT OF BAND 3
vb0 band0 0 {vdd}
vb1 band1 0 {vdd}
vb2 band2 0 0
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
.ic v(vctrl)=0.9 v(p0)={vdd} v(n0)=0.9

.option method=trap reltol=1e-4
.tran 10p 100n
.meas tran before trig v(o0) val='vdd/2' rise=30 targ v(o0) val='vdd/2' rise=40
.meas tran after trig v(o0) val='vdd/2' td=80n rise=1 targ v(o0) val='vdd/2' td=80n rise=11
.meas tran vctrl_before find v(vctrl) at=59n
.meas tran vctrl_after find v(vctrl) at=99n
.meas tran supply_step_pct param='100 * (before / after - 1)'
.meas tran vctrl_follow_mv param='1000 * (vctrl_before - vctrl_after)'
.meas tran ring_before_mhz param='10 / before / 1e6'
.end
