.subckt pfd ref fb rst_n up upb dn dnb wide outside vdd vss

* UP STAGE
* The armed and set nodes are dynamic. They are refreshed on every reference edge at 50 to 100 MHz, so leakage is no concern.
xup_arm_p up_arm ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ recharges while ref is low, minimum to keep ref light
xup_enable_p up_armed reset up_arm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as up_arm_p
xup_clear_n up_armed reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in the reset loop, so wider than minimum
xup_release_p up_set_b up_armed vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ ends the pulse into the up_q gate
xup_eval_n up_set_b ref up_stack vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series, starts the pulse
xup_foot_n up_stack up_armed vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as up_eval_n
xup_q_n up_q up_set_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives five pumps through the pass gate
xup_q_p up_q up_set_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the nfet for equal edges

* DN STAGE
xdn_arm_p dn_arm fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as up_arm_p
xdn_enable_p dn_armed reset dn_arm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as up_enable_p
xdn_clear_n dn_armed reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as up_clear_n
xdn_release_p dn_set_b dn_armed vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as up_release_p
xdn_eval_n dn_set_b fb dn_stack vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as up_eval_n
xdn_foot_n dn_stack dn_armed vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as up_foot_n
xdn_q_n dn_q dn_set_b vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ about 1.1 times up_q_n, dn and dnb carry the wider pfet switches
xdn_q_p dn_q dn_set_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ twice the nfet for equal edges

* RESET PATH
xboth_na both_b up_q both_stack vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series, so twice the inverter nfet
xboth_nb both_stack dn_q vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as both_na
xboth_pa both_b up_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ single pull-up as the inverter
xboth_pb both_b dn_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as both_pa
xreset_na reset both_b reset_stack vss sky130_fd_pr__nfet_01v8 w=1.43 l=0.15 ad=0.4147 as=0.4147 pd=3.44 ps=3.44 $ sized for the four gates it clears
xreset_nb reset_stack rst_n vss vss sky130_fd_pr__nfet_01v8 w=1.43 l=0.15 ad=0.4147 as=0.4147 pd=3.44 ps=3.44 $ as reset_na
xreset_pa reset both_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.43 l=0.15 ad=0.4147 as=0.4147 pd=3.44 ps=3.44 $ scaled with the nfets
xreset_pb reset rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.43 l=0.15 ad=0.4147 as=0.4147 pd=3.44 ps=3.44 $ as reset_pa

* OUTPUTS
xup_pass_n up vdd up_q vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ always on, sized to match the delay of up_bar
xup_pass_p up vss up_q vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as up_pass_n
xup_bar_n upb up_q vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ weaker than the pfet, so upb falls as up rises through the pass gate
xup_bar_p upb up_q vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ strong rise lines upb up with the falling up
xdn_pass_n dn vdd dn_q vss sky130_fd_pr__nfet_01v8 w=0.82 l=0.15 ad=0.2378 as=0.2378 pd=2.22 ps=2.22 $ scaled with dn_q_n, keeps dn and dnb aligned
xdn_pass_p dn vss dn_q vdd sky130_fd_pr__pfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ as dn_pass_n
xdn_bar_n dnb dn_q vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ scaled with dn_q_n
xdn_bar_p dnb dn_q vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as up_bar_p

* LONG PULSE WATCH
* The watch node falls through the resistor while its output is high and recovers at once, so only pulses longer than about 1 ns reach the flag.
xup_watch_p up_long_b up_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast recovery after short pulses
xup_watch_r up_long_b up_drain vss sky130_fd_pr__res_xhigh_po w=0.35 l=7 $ about 47 kohm
xup_watch_n up_drain up_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch at ground, so its full gate drive leaves the resistor in control
xup_watch_c up_long_b vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ about 25 fF, with the resistor sets the 1 ns window
xdn_watch_p dn_long_b dn_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as up_watch_p
xdn_watch_r dn_long_b dn_drain vss sky130_fd_pr__res_xhigh_po w=0.35 l=7 $ as up_watch_r
xdn_watch_n dn_drain dn_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as up_watch_n
xdn_watch_c dn_long_b vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ as up_watch_c

* LATE FLAG
* A long up pulse is sampled by the fb edge that ends it, a long dn pulse by the ref edge that ends it.
xlate_data_p late_a up_long_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, twice minimum
xlate_clock_p late_x fb late_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as late_data_p
xlate_data_n late_x up_long_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xlate_charge_p late_y fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a cycle
xlate_eval_n late_y late_x late_e vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, twice minimum
xlate_eval_clock_n late_e fb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as late_eval_n
xlate_out_p late late_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic pull-up
xlate_out_clock_n late fb late_f vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, twice minimum
xlate_out_n late_f late_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as late_out_clock_n

* EARLY FLAG
xearly_data_p early_a dn_long_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as late_data_p
xearly_clock_p early_x ref early_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as late_clock_p
xearly_data_n early_x dn_long_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as late_data_n
xearly_charge_p early_y ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as late_charge_p
xearly_eval_n early_y early_x early_e vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as late_eval_n
xearly_eval_clock_n early_e ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as late_eval_clock_n
xearly_out_p early early_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as late_out_p
xearly_out_clock_n early ref early_f vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as late_out_clock_n
xearly_out_n early_f early_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as late_out_n

* WIDE OUTPUT
xwide_nor_pa wide_stack late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, twice minimum
xwide_nor_pb wide_b early wide_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as wide_nor_pa
xwide_nor_na wide_b late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xwide_nor_nb wide_b early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as wide_nor_na
xwide_n wide wide_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives the synchroniser input
xwide_p wide wide_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the nfet

* LATE WINDOW FLAG
* Set node up_set_b is sampled by the fb edge, so the flag compares the two input edges and the reset pulse that both sides share drops out.
* The set stage's delay and the time this first stage takes to charge lag_x make the window, so no delay chain is needed.
xlag_data_p lag_a up_set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series, width sets the window near 100 ps at tt
xlag_clock_p lag_x fb lag_a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as lag_data_p
xlag_data_n lag_x up_set_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum, light load on up_set_b
xlag_charge_p lag_y fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as late_charge_p
xlag_eval_n lag_y lag_x lag_e vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as late_eval_n
xlag_eval_clock_n lag_e fb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as late_eval_clock_n
xlag_out_p lag lag_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as late_out_p
xlag_out_clock_n lag fb lag_f vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as late_out_clock_n
xlag_out_n lag_f lag_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as late_out_n

* EARLY WINDOW FLAG
xlead_data_p lead_a dn_set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as lag_data_p
xlead_clock_p lead_x ref lead_a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as lag_data_p
xlead_data_n lead_x dn_set_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as lag_data_n
xlead_charge_p lead_y ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as late_charge_p
xlead_eval_n lead_y lead_x lead_e vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as late_eval_n
xlead_eval_clock_n lead_e ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as late_eval_clock_n
xlead_out_p lead lead_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as late_out_p
xlead_out_clock_n lead ref lead_f vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as late_out_clock_n
xlead_out_n lead_f lead_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as late_out_n

* OUTSIDE OUTPUT
xoutside_nor_pa outside_stack lag vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as wide_nor_pa
xoutside_nor_pb outside_b lead outside_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as wide_nor_pa
xoutside_nor_na outside_b lag vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as wide_nor_na
xoutside_nor_nb outside_b lead vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as wide_nor_na
xoutside_n outside outside_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as wide_n
xoutside_p outside outside_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as wide_p
.ends pfd
