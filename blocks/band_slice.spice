.subckt band_slice outp outn band0 band1 band2 vdd vss

* POSITIVE OUTPUT
xcap1_p outp sw1_p sky130_fd_pr__cap_mim_m3_1 w=2.37 l=2.37 $ 1C, about 13 fF, so band 7 at the slow edge reaches 400 MHz at ff, 1.71 V and 125 C
xcap2_p outp sw2_p sky130_fd_pr__cap_mim_m3_1 w=3.41 l=3.41 $ 2C
xcap4_p outp sw4_p sky130_fd_pr__cap_mim_m3_1 w=4.88 l=4.88 $ 4C
xsw1_p sw1_p band0 vss vss sky130_fd_pr__nfet_01v8 w=1.57 l=0.15 ad=0.46 as=0.46 pd=3.72 ps=3.72 $ on resistance well below 1C at 1.5 GHz, and a small off junction so bands 0 to 3 keep their speed
xsw2_p sw2_p band1 vss vss sky130_fd_pr__nfet_01v8 w=3.15 l=0.15 ad=0.91 as=0.91 pd=6.88 ps=6.88 $ twice xsw1_p for the same time constant
xsw4_p sw4_p band2 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ four times xsw1_p
* An off switch's drain would float and pump itself through its junction, so the ring crept for
* microseconds. A resistor and a small pfet hold every off drain at vdd, where the junction stays
* reverse biased. A long pfet alone would hang its channel capacitance on the off section.
* Each resistor puts the off section's pole, 1 / (2 pi R (C_mim + C_node)), at a third of the
* ring's lowest frequency or below at every corner (range_low, 99 MHz at tt and ss_hot, 134 MHz
* at ff_cold), so an off section adds at most a tenth of its switched step to the ring node. The
* poles below come from an AC deck on the extracted slice. Each resistor is one straight segment,
* because the kit's model is a subcircuit a segment, and the bent ones cost the ring bench
* several times its CPU time.
xhold1_p_r sw1_p hold1_p vss sky130_fd_pr__res_xhigh_po_0p35 l=39 $ 287 kOhm, pole 29.8 MHz at tt, 22.4 MHz at ss_hot, 40.7 MHz at ff_cold
xhold1_p hold1_p band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch, off with the section on so no current flows
xhold2_p_r sw2_p hold2_p vss sky130_fd_pr__res_xhigh_po_0p35 l=22 $ 162 kOhm, pole 28.3, 21.5 and 38.4 MHz
xhold2_p hold2_p band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xhold1_p
xhold4_p_r sw4_p hold4_p vss sky130_fd_pr__res_xhigh_po_0p35 l=12 $ 88 kOhm, pole 25.4, 19.4 and 34.1 MHz
xhold4_p hold4_p band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xhold1_p

* NEGATIVE OUTPUT
xcap1_n outn sw1_n sky130_fd_pr__cap_mim_m3_1 w=2.37 l=2.37 $ matched to xcap1_p
xcap2_n outn sw2_n sky130_fd_pr__cap_mim_m3_1 w=3.41 l=3.41 $ matched to xcap2_p
xcap4_n outn sw4_n sky130_fd_pr__cap_mim_m3_1 w=4.88 l=4.88 $ matched to xcap4_p
xsw1_n sw1_n band0 vss vss sky130_fd_pr__nfet_01v8 w=1.57 l=0.15 ad=0.46 as=0.46 pd=3.72 ps=3.72 $ matched to xsw1_p
xsw2_n sw2_n band1 vss vss sky130_fd_pr__nfet_01v8 w=3.15 l=0.15 ad=0.91 as=0.91 pd=6.88 ps=6.88 $ matched to xsw2_p
xsw4_n sw4_n band2 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ matched to xsw4_p
xhold1_n_r sw1_n hold1_n vss sky130_fd_pr__res_xhigh_po_0p35 l=39 $ matched to xhold1_p_r
xhold1_n hold1_n band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xhold1_p
xhold2_n_r sw2_n hold2_n vss sky130_fd_pr__res_xhigh_po_0p35 l=22 $ matched to xhold2_p_r
xhold2_n hold2_n band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xhold2_p
xhold4_n_r sw4_n hold4_n vss sky130_fd_pr__res_xhigh_po_0p35 l=12 $ matched to xhold4_p_r
xhold4_n hold4_n band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xhold4_p
.ends band_slice
