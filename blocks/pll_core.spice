.subckt pll_core ref pd rst_n hold band0 band1 band2 preset0 preset1 div_rst_n clk_out fb wide outside vdd vss

* PHASE DETECTOR AND PUMPS
xpfd ref fb rst_n up upb dn dnb wide outside vdd vss pfd
xcp1 up upb dn dnb vctrl vctrl vbn hold vdd vss charge_pump
* Pump 2 is four copies of pump 1's cell into vbp, the loop's resistor I_cp2 / gm_r.
xcp2_0 up upb dn dnb vbp vctrl vbn hold vdd vss charge_pump
xcp2_1 up upb dn dnb vbp vctrl vbn hold vdd vss charge_pump
xcp2_2 up upb dn dnb vbp vctrl vbn hold vdd vss charge_pump
xcp2_3 up upb dn dnb vbp vctrl vbn hold vdd vss charge_pump
xcap vctrl band0 band1 band2 vdd vss loop_cap
xpreset preset0 preset1 vctrl vdd vss preset

* BIAS AND RING
xbias vctrl pd vbn vbp vdd vss bias_gen
xvco vbn vbp band0 band1 band2 p0 p1 p2 p3 p4 n0 n1 n2 n3 n4 vdd vss vco

* DIVIDER AND OUTPUT
xd2s p2 n2 clk_div vbn vdd vss d2s
xdiv clk_div div_rst_n fb vdd vss tspc_div8
xout p0 n0 clk_out vbn vdd vss out_buffer

* Converter inputs on the other stages, so every stage carries the same load.
xdummy1 p1 n1 open1 vbn vdd vss d2s
xdummy3 p3 n3 open3 vbn vdd vss d2s
xdummy4 p4 n4 open4 vbn vdd vss d2s
.ends pll_core
