Hoysel drawn ring at the fast edge of band 0, biased and loaded as in pll_core

.include $ROOT/blocks/bias_gen.spice
.include $ROOT/blocks/charge_pump.spice
.include $ROOT/blocks/d2s.spice
.include $ROOT/blocks/tspc_div8.spice
.include $ROOT/blocks/out_buffer.spice

* BIAS AT THE FAST WINDOW EDGE
vsupply vdd 0 {vdd}
vctrl vctrl 0 0.55
vpd pd 0 0
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
xbias vctrl pd vbn vbp vdd 0 bias_gen

* PUMPS AT REST
xcp1 0 vdd 0 vdd vctrl vctrl vbn 0 vdd 0 charge_pump
xcp2_0 0 vdd 0 vdd vbp vctrl vbn 0 vdd 0 charge_pump
xcp2_1 0 vdd 0 vdd vbp vctrl vbn 0 vdd 0 charge_pump
xcp2_2 0 vdd 0 vdd vbp vctrl vbn 0 vdd 0 charge_pump
xcp2_3 0 vdd 0 vdd vbp vctrl vbn 0 vdd 0 charge_pump

* RING
xvco vbn vbp band0 band1 band2 p0 p1 p2 p3 p4 n0 n1 n2 n3 n4 vdd 0 vco

* CONVERTERS AS IN PLL_CORE
xd2s p2 n2 clk_div vbn vdd 0 d2s
xdiv clk_div vdd fb vdd 0 tspc_div8
xout p0 n0 clk_out vbn vdd 0 out_buffer
cout clk_out 0 50f
xdummy1 p1 n1 open1 vbn vdd 0 d2s
xdummy3 p3 n3 open3 vbn vdd 0 d2s
xdummy4 p4 n4 open4 vbn vdd 0 d2s

* TAP WIRES
* Estimated wire from each port of the drawn ring to its converter, outside the vco cell.
cw_tap_p0 p0 0 2f
cw_tap_n0 n0 0 2f
cw_tap_p1 p1 0 2f
cw_tap_n1 n1 0 2f
cw_tap_p2 p2 0 2f
cw_tap_n2 n2 0 2f
cw_tap_p3 p3 0 2f
cw_tap_n3 n3 0 2f
cw_tap_p4 p4 0 2f
cw_tap_n4 n4 0 2f

.ic v(p0)={vdd} v(n0)=0
.option method=trap reltol=1e-4

.control
set num_threads=1
tran 5p 20n 0 5p
let ring = v(p0) - v(n0)
meas tran ring_period trig ring val=0 td=5n rise=1 targ ring val=0 td=5n rise=5
let band0_fast_mhz = 4e-6 / ring_period
print band0_fast_mhz

* CPU TIME OF THIS RUN
shell python3 $ROOT/benches/cpu_minutes.py
.endc
.end
