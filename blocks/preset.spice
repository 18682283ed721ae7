.subckt preset sel0 sel1 vctrl vdd vss

* SELECT INVERTERS
xsel0_inv_n sel0_b sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static logic, minimum
xsel0_inv_p sel0_b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet
xsel1_inv_n sel1_b sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static logic, minimum
xsel1_inv_p sel1_b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet

* NEAR PULL-UP GATE, ON FOR 01 AND 11
xup_near_drv_n up_near_b sel0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the 1 pF switch gate within a few nanoseconds
xup_near_drv_p up_near_b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the nfet

* FAR PULL-UP GATE, ON FOR 10
xup_far_nand_a up_far_b sel1 up_far_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series, twice the driver nfet
xup_far_nand_b up_far_mid sel0_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series, twice the driver nfet
xup_far_nand_c up_far_b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the driver pfet
xup_far_nand_d up_far_b sel0_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the driver pfet

* FAR PULL-DOWN GATE, ON FOR 11
xdn_far_nor_a dn_far_mid sel0_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two in series, twice the driver pfet
xdn_far_nor_b dn_far sel1_b dn_far_mid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two in series, twice the driver pfet
xdn_far_nor_c dn_far sel0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, so that the far switch opens with the near pull-up when both selects fall
xdn_far_nor_d dn_far sel1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xdn_far_nor_c

* NEAR PULL-DOWN GATE, ON FOR 01 AND 10
* An AOI22 gives the exclusive NOR of the selects, and the driver inverts it.
xsame_n_a same sel0 same_mid_a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series, static logic
xsame_n_b same_mid_a sel1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series, static logic
xsame_n_c same sel1 same_mid_c vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series, static logic
xsame_n_d same_mid_c sel0_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series, static logic
xsame_p_a same_top sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ two in series, static logic
xsame_p_b same_top sel1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ two in series, static logic
xsame_p_c same sel1 same_top vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ two in series, static logic
xsame_p_d same sel0_b same_top vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ two in series, static logic
xdn_near_drv_n dn_near same vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ weak, so that the switch opens with the pull-up pfet's larger gate
xdn_near_drv_p dn_near same vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the switch on within a nanosecond

* SWITCHES AT THE RAILS
* At release the pull-up and pull-down switches must open together. A pull-down that opened 0.4 ns
* before its pull-up left vctrl tied to vdd through one arm, and C1 at code 0 rose by about 25 mV,
* so the nfet gates are pulled off by weak or long devices that match the pfet gates' rise.
* The switches sit at the rails, where they get the whole supply as gate drive. Each far switch is
* half its near one, so the switches scale with the arms that they end and the levels stay ratios.
xup_near tap_up_near up_near_b vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.25 nf=40 ad=59.45 as=59.45 pd=421.89 ps=421.89 $ 13 Ohm at tt, l = 0.25 leaks a fiftieth of l = 0.15 at ss_hot for 1.6 times the resistance
xup_far tap_up_far up_far_b vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.25 nf=20 ad=30.45 as=30.45 pd=216.09 ps=216.09 $ half of xup_near
xdn_near tap_dn_near dn_near vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=10.15 as=10.15 pd=72.03 ps=72.03 $ matches xup_near at tt
xdn_far tap_dn_far dn_far vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ half of xdn_near

* LADDER
* Four equal arms. The middle takes one arm each way (vdd/2), the fast edge two up and one down
* (vdd/3) and the slow edge one up and two down (2 vdd/3). A third of the supply keeps both edge
* levels 20 mV inside the window at the lowest supply, 1.71 V.
xarm_up_near vctrl tap_up_near vss sky130_fd_pr__res_high_po w=5.73 l=4.6 $ about 330 Ohm, an edge level sees two thirds of an arm and its switch, 16 ns with C1 at code 7 at tt
xarm_up_far tap_up_near tap_up_far vss sky130_fd_pr__res_high_po w=5.73 l=4.6 $ as xarm_up_near
xarm_dn_near vctrl tap_dn_near vss sky130_fd_pr__res_high_po w=5.73 l=4.6 $ as xarm_up_near
xarm_dn_far tap_dn_near tap_dn_far vss sky130_fd_pr__res_high_po w=5.73 l=4.6 $ as xarm_up_near

* WIRE LOADS
cw_vctrl vctrl vss 10f $ ladder to C1 routing
.ends preset
