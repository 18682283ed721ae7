.subckt charge_pump up upb dn dnb out vctrl vbn hold vdd vss

* SINK HALF
xtail sink vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a unit finger, about a 21st of the ring tail (sixteen 1.3 um fingers)
xsink_out sink_switch up sink vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steers the unit to out, small drop at pump current
xsink_dummy dummy upb sink vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xsink_out
xsink_hold out hold_b sink_switch vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens out in hold, wide for a small drop

* SOURCE HALF
xsource source vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.625 l=0.35 ad=0.181 as=0.181 pd=1.83 ps=1.83 $ 1/1.3 of a ring load finger, about a tenth of the load, so it matches the unit tail
xsource_out source_switch dnb source vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice xsink_out for the pfet mobility
xsource_dummy dummy dn source vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xsource_out
xsource_hold out hold source_switch vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens out in hold, wide for a small drop

* HOLD INVERTER
xhold_inv_n hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static gate drive, minimum
xhold_inv_p hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet

* DUMMY FOLLOWER, NMOS INPUT
xfollow_n_in follow_n_mirror vctrl follow_n_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold keeps the pair alive at vctrl = 0.55 V
xfollow_n_fb dummy dummy follow_n_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xfollow_n_in
xfollow_n_load_a follow_n_mirror follow_n_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode, long for matching
xfollow_n_load_b dummy follow_n_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xfollow_n_load_a
xfollow_n_tail follow_n_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one pump unit

* DUMMY FOLLOWER, PMOS INPUT
xfollow_p_in follow_p_mirror vctrl follow_p_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold keeps the pair alive at vctrl = vdd - 0.55 V
xfollow_p_fb dummy dummy follow_p_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xfollow_p_in
xfollow_p_load_a follow_p_mirror follow_p_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode, long for matching
xfollow_p_load_b dummy follow_p_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xfollow_p_load_a
xfollow_p_tail follow_p_tail vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.625 l=0.35 ad=0.181 as=0.181 pd=1.83 ps=1.83 $ as xsource, strongest where the nmos pair is weakest

* WIRE LOADS
cw_dummy dummy vss 2f $ dummy and follower routing
cw_out out vss 2f $ output routing inside the cell
.ends charge_pump
