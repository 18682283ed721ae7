.subckt loop_cap vctrl band0 band1 band2 vdd vss

* FIXED PART
* Bottom plates return to vdd because the loads see vdd - vctrl, so a supply step does not move the control.
xfixed_01 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit of 1.45 pF, 23 fixed and 4 a code step, the bank whose relocks stayed within 200 cycles in the model on ff_cold's tuning curves moved by up to 2e-4 either way (design notes, C1 on the wider ring); 23 keep the preset's kick at code 0 under 5 mV
xfixed_02 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit of the fixed part
xfixed_03 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit of the fixed part
xfixed_04 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit of the fixed part
xfixed_05 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit of the fixed part
xfixed_06 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit of the fixed part
xfixed_07 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit of the fixed part
xfixed_08 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit of the fixed part
xfixed_09 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit of the fixed part
xfixed_10 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit of the fixed part
xfixed_11 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit of the fixed part
xfixed_12 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit of the fixed part
xfixed_13 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit of the fixed part
xfixed_14 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit of the fixed part
xfixed_15 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit of the fixed part
xfixed_16 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit of the fixed part
xfixed_17 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit of the fixed part
xfixed_18 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit of the fixed part
xfixed_19 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit of the fixed part
xfixed_20 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit of the fixed part
xfixed_21 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit of the fixed part
xfixed_22 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit of the fixed part
xfixed_23 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit of the fixed part

* An off section's plate follows vctrl above vdd when the loop settles above the level it closed
* from, and a standard pfet switch then leaks the plate back into vctrl through subthreshold
* conduction (1.5 uA at ss_hot 1 us after the close). Pump 1 has to supply that, as a standing
* phase offset beyond the lock window. The hvt switch leaks about fifty times less, and at twice
* the minimum length ten times less again at ff and 125 C, where short-channel leakage dominates.
* SECTION 1
xsection1_01 vctrl plate0 sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit, 4 per code step
xsection1_02 vctrl plate0 sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit, 4 per code step
xsection1_03 vctrl plate0 sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit, 4 per code step
xsection1_04 vctrl plate0 sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit, 4 per code step
xswitch0 plate0 band0_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=192 l=0.3 nf=32 ad=28.71 as=28.71 pd=207.57 ps=207.57 $ hvt at twice the minimum length, sized at 0.07 of a six-unit section's impedance at 25 MHz and ss_hot, so 0.05 of the four-unit section by scaling, under the tenth that the bank allows
xband0_inv_n band0_b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static gate drive
xband0_inv_p band0_b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet

* SECTION 2
xsection2_01 vctrl plate1 sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit, 4 per code step
xsection2_02 vctrl plate1 sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit, 4 per code step
xsection2_03 vctrl plate1 sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit, 4 per code step
xsection2_04 vctrl plate1 sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit, 4 per code step
xsection2_05 vctrl plate1 sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit, 4 per code step
xsection2_06 vctrl plate1 sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit, 4 per code step
xsection2_07 vctrl plate1 sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit, 4 per code step
xsection2_08 vctrl plate1 sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit, 4 per code step
xswitch1 plate1 band1_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=384 l=0.3 nf=64 ad=56.55 as=56.55 pd=408.85 ps=408.85 $ hvt at twice the minimum length, sized at 0.07 of a six-unit section's impedance at 25 MHz and ss_hot, so 0.05 of the four-unit section by scaling, under the tenth that the bank allows
xband1_inv_n band1_b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static gate drive
xband1_inv_p band1_b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet

* SECTION 4
xsection4_01 vctrl plate2 sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit, 4 per code step
xsection4_02 vctrl plate2 sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit, 4 per code step
xsection4_03 vctrl plate2 sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit, 4 per code step
xsection4_04 vctrl plate2 sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit, 4 per code step
xsection4_05 vctrl plate2 sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit, 4 per code step
xsection4_06 vctrl plate2 sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit, 4 per code step
xsection4_07 vctrl plate2 sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit, 4 per code step
xsection4_08 vctrl plate2 sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit, 4 per code step
xsection4_09 vctrl plate2 sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit, 4 per code step
xsection4_10 vctrl plate2 sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit, 4 per code step
xsection4_11 vctrl plate2 sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit, 4 per code step
xsection4_12 vctrl plate2 sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit, 4 per code step
xsection4_13 vctrl plate2 sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit, 4 per code step
xsection4_14 vctrl plate2 sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit, 4 per code step
xsection4_15 vctrl plate2 sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit, 4 per code step
xsection4_16 vctrl plate2 sky130_fd_pr__cap_mim_m3_1 w=30 l=24 $ unit, 4 per code step
xswitch2 plate2 band2_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=768 l=0.3 nf=128 ad=112.23 as=112.23 pd=811.41 ps=811.41 $ hvt at twice the minimum length, sized at 0.07 of a six-unit section's impedance at 25 MHz and ss_hot, so 0.05 of the four-unit section by scaling, under the tenth that the bank allows
xband2_inv_n band2_b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static gate drive
xband2_inv_p band2_b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet

* CLAMP REFERENCE
* The floor tap sits at 3/11 of vdd, so the clamp passes 1 uA at 0.46 to 0.51 V over the corners and is off (under 0.1 nA) at 0.55 V.
xdivider_01 divider_1 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=16 $ 91 kOhm unit, 1.8 uA from vdd
xdivider_02 divider_2 divider_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=16 $ 91 kOhm unit, 1.8 uA from vdd
xdivider_03 floor divider_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=16 $ 91 kOhm unit, 1.8 uA from vdd
xdivider_04 divider_4 floor vss sky130_fd_pr__res_xhigh_po_0p35 l=16 $ 91 kOhm unit, 1.8 uA from vdd
xdivider_05 divider_5 divider_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=16 $ 91 kOhm unit, 1.8 uA from vdd
xdivider_06 divider_6 divider_5 vss sky130_fd_pr__res_xhigh_po_0p35 l=16 $ 91 kOhm unit, 1.8 uA from vdd
xdivider_07 divider_7 divider_6 vss sky130_fd_pr__res_xhigh_po_0p35 l=16 $ 91 kOhm unit, 1.8 uA from vdd
xdivider_08 divider_8 divider_7 vss sky130_fd_pr__res_xhigh_po_0p35 l=16 $ 91 kOhm unit, 1.8 uA from vdd
xdivider_09 divider_9 divider_8 vss sky130_fd_pr__res_xhigh_po_0p35 l=16 $ 91 kOhm unit, 1.8 uA from vdd
xdivider_10 divider_10 divider_9 vss sky130_fd_pr__res_xhigh_po_0p35 l=16 $ 91 kOhm unit, 1.8 uA from vdd
xdivider_11 vdd divider_10 vss sky130_fd_pr__res_xhigh_po_0p35 l=16 $ 91 kOhm unit, 1.8 uA from vdd

* CLAMP AMPLIFIER
xclamp_tail clamp_tail floor vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 0.5 uA with its gate on the floor tap, so the clamp lets go within 50 ns once vctrl leaves the floor
xclamp_ref clamp_mirror floor clamp_tail vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos pair works at a 0.45 V input
xclamp_sense clamp_gate vctrl clamp_tail vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xclamp_ref
xclamp_load_a clamp_mirror clamp_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror diode
xclamp_load_b clamp_gate clamp_mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to xclamp_load_a

* CLAMP DEVICE
xclamp vdd clamp_gate vctrl vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45 $ outruns pump 1 sinking at the floor, body effect included

* WIRE LOADS
cw_vctrl vctrl vss 20f $ top plate and pump routing
.ends loop_cap
