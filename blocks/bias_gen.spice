.subckt bias_gen vctrl pd vbn vbp vdd vss

* POWER-DOWN INVERTER
xpdinv_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
xpdinv_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ logic only

* REPLICA HALF-BUFFER
xrep_tail rep_src vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=24 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 15/13 of a ring tail in 1 um fingers: over twice the area of a half tail about halves its noise on vbn, and l stays the ring's so it tracks
xrep_pair rep_out vdd rep_src vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 15/13 of a ring pair device, gate at vdd like the on side at full swing
xrep_diode rep_out rep_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 nf=12 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 15/13 of a ring load diode
xrep_bias rep_out vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 nf=12 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 15/13 of a ring load bias device, gate at vctrl

* REPLICA AMPLIFIER
* Every device is three times the width of a design at 1.5 times the first tail current, so the
* current densities stay and the amplifier's noise at its input falls threefold.
xamp_sw amp_top pd vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide so it drops little of the headroom at the top of the window
xamp_tail amp_src vctrl amp_top vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ current follows vctrl, so the loop speed tracks the ring; about 140 uA at tt
xamp_in_rep sink_d rep_out amp_src vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ wide for gm and low Vsg at the top of the window
xamp_in_ctl source_d vctrl amp_src vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ matched to xamp_in_rep
xamp_sink_d sink_d sink_d vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ l=1 for flicker, W/L = 12 keeps the input pair's headroom at the fast edge
xamp_sink_o vbn sink_d vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1:1 with xamp_sink_d, sinks from vbn
xamp_turn_d source_d source_d vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to xamp_sink_d
xamp_turn_o turn source_d vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1:1 copy of the control side
xamp_src_d turn turn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ long for mirror matching
xamp_src_o vbn turn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1:1 with xamp_src_d, sources into vbn

* VBN COMPENSATION
xcomp vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF brings the wider amplifier's unity gain back near 110 MHz at ss_hot, with 60 degrees of margin

* VBP BUFFER
xbuf_tail buf_src vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5/26 of the ring tail, sets gm_r near 0.25 mS
xbuf_pair vbp vdd buf_src vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5/26 of the ring pair
xbuf_diode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 nf=2 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ 5/26 of the ring load diode
xbuf_bias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 nf=2 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ control gate on its own output, so vbp equals vctrl

* START-UP
xsu_load su pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and weak, loses to xsu_sense once vbn is up
xsu_sense su vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls su low at any working vbn, slow cold corner included
xsu_kick vdd su vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ follower lifts vbn out of the zero-current state, off once su falls
xsu_off su pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps the kick off during power-down

* POWER-DOWN CLAMPS
xpd_vbn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overrides the amplifier and the kick
xpd_vbp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parks the loads off
.ends bias_gen
