.subckt band_slice outp outn band0 band1 band2 vdd vss

* POSITIVE OUTPUT
xcap1_p outp sw1_p sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9 $ 1C, about 8.4 fF, sized for a bank ratio near 2.3
xcap2_p outp sw2_p sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75 $ 2C
xcap4_p outp sw4_p sky130_fd_pr__cap_mim_m3_1 w=3.9 l=4.0 $ 4C
xsw1_p sw1_p band0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ on resistance well below 1C at 2 GHz, small off junction
xsw2_p sw2_p band1 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ twice xsw1_p for the same time constant
xsw4_p sw4_p band2 vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66 $ four times xsw1_p
* An off switch's drain would float and pump itself through its junction, so the ring crept for
* microseconds. A resistor and a small pfet hold every off drain at vdd, where the junction stays
* reverse biased. A long pfet alone would hang its channel capacitance on the off section.
xhold1_p_r sw1_p hold1_p vss sky130_fd_pr__res_xhigh_po_0p35 l=175 $ 1 MOhm, so the off section stays a capacitor at the ring's frequencies and settles in 10 ns
xhold1_p hold1_p band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch, off with the section on so no current flows
xhold2_p_r sw2_p hold2_p vss sky130_fd_pr__res_xhigh_po_0p35 l=88 $ half of xhold1_p_r for the same time constant
xhold2_p hold2_p band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xhold1_p
xhold4_p_r sw4_p hold4_p vss sky130_fd_pr__res_xhigh_po_0p35 l=44 $ a quarter of xhold1_p_r
xhold4_p hold4_p band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xhold1_p

* NEGATIVE OUTPUT
xcap1_n outn sw1_n sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9 $ matched to xcap1_p
xcap2_n outn sw2_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75 $ matched to xcap2_p
xcap4_n outn sw4_n sky130_fd_pr__cap_mim_m3_1 w=3.9 l=4.0 $ matched to xcap4_p
xsw1_n sw1_n band0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ matched to xsw1_p
xsw2_n sw2_n band1 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ matched to xsw2_p
xsw4_n sw4_n band2 vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66 $ matched to xsw4_p
xhold1_n_r sw1_n hold1_n vss sky130_fd_pr__res_xhigh_po_0p35 l=175 $ matched to xhold1_p_r
xhold1_n hold1_n band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xhold1_p
xhold2_n_r sw2_n hold2_n vss sky130_fd_pr__res_xhigh_po_0p35 l=88 $ matched to xhold2_p_r
xhold2_n hold2_n band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xhold2_p
xhold4_n_r sw4_n hold4_n vss sky130_fd_pr__res_xhigh_po_0p35 l=44 $ matched to xhold4_p_r
xhold4_n hold4_n band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xhold4_p
.ends band_slice
