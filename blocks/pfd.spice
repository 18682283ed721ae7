* Reset-type phase-frequency detector with a wide phase error flag.
.subckt pfd ref fb rst_n up upb dn dnb wide vdd vss

* UP FLIP-FLOP
xup_clk_n up_clk_b ref vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ logic minimum
xup_clk_p up_clk_b ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the nfet for equal edges
xup_load up_master_b up_clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ loads the constant one while the clock is low
xup_master_hold_na up_master_b up_master up_master_hold_ns vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ logic minimum
xup_master_hold_ne up_master_hold_ns ref vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ as up_master_hold_na
xup_master_hold_pa up_master_b up_master up_master_hold_ps vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as the logic pull-up
xup_master_hold_pe up_master_hold_ps up_clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as up_master_hold_pa
xup_master_nor_na up_master up_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ single pull-down as the inverter
xup_master_nor_nb up_master reset vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ as up_master_nor_na
xup_master_nor_pa up_master_nor_stack up_master_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ two in series, so twice the inverter pfet
xup_master_nor_pb up_master reset up_master_nor_stack vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ as up_master_nor_pa
xup_slave_pass_na up_slave_b up_master up_slave_pass_ns vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ logic minimum
xup_slave_pass_ne up_slave_pass_ns ref vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ as up_slave_pass_na
xup_slave_pass_pa up_slave_b up_master up_slave_pass_ps vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as the logic pull-up
xup_slave_pass_pe up_slave_pass_ps up_clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as up_slave_pass_pa
xup_slave_hold_na up_slave_b up_q up_slave_hold_ns vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ logic minimum
xup_slave_hold_ne up_slave_hold_ns up_clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ as up_slave_hold_na
xup_slave_hold_pa up_slave_b up_q up_slave_hold_ps vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as the logic pull-up
xup_slave_hold_pe up_slave_hold_ps ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as up_slave_hold_pa
xup_slave_nor_na up_q up_slave_b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ fast pull-down ends the pulse
xup_slave_nor_nb up_q reset vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as up_slave_nor_na
xup_slave_nor_pa up_slave_nor_stack up_slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide series pair for a fast set edge
xup_slave_nor_pb up_q reset up_slave_nor_stack vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as up_slave_nor_pa

* DN FLIP-FLOP
xdn_clk_n dn_clk_b fb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ logic minimum
xdn_clk_p dn_clk_b fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the nfet for equal edges
xdn_load dn_master_b dn_clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ loads the constant one while the clock is low
xdn_master_hold_na dn_master_b dn_master dn_master_hold_ns vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ logic minimum
xdn_master_hold_ne dn_master_hold_ns fb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ as dn_master_hold_na
xdn_master_hold_pa dn_master_b dn_master dn_master_hold_ps vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as the logic pull-up
xdn_master_hold_pe dn_master_hold_ps dn_clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as dn_master_hold_pa
xdn_master_nor_na dn_master dn_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ single pull-down as the inverter
xdn_master_nor_nb dn_master reset vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ as dn_master_nor_na
xdn_master_nor_pa dn_master_nor_stack dn_master_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ two in series, so twice the inverter pfet
xdn_master_nor_pb dn_master reset dn_master_nor_stack vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ as dn_master_nor_pa
xdn_slave_pass_na dn_slave_b dn_master dn_slave_pass_ns vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ logic minimum
xdn_slave_pass_ne dn_slave_pass_ns fb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ as dn_slave_pass_na
xdn_slave_pass_pa dn_slave_b dn_master dn_slave_pass_ps vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as the logic pull-up
xdn_slave_pass_pe dn_slave_pass_ps dn_clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as dn_slave_pass_pa
xdn_slave_hold_na dn_slave_b dn_q dn_slave_hold_ns vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ logic minimum
xdn_slave_hold_ne dn_slave_hold_ns dn_clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ as dn_slave_hold_na
xdn_slave_hold_pa dn_slave_b dn_q dn_slave_hold_ps vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as the logic pull-up
xdn_slave_hold_pe dn_slave_hold_ps fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as dn_slave_hold_pa
xdn_slave_nor_na dn_q dn_slave_b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ fast pull-down ends the pulse
xdn_slave_nor_nb dn_q reset vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as dn_slave_nor_na
xdn_slave_nor_pa dn_slave_nor_stack dn_slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide series pair for a fast set edge
xdn_slave_nor_pb dn_q reset dn_slave_nor_stack vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as dn_slave_nor_pa

* RESET PATH
xboth_na both_b up_q both_stack vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series, so twice the inverter nfet
xboth_nb both_stack dn_q vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as both_na
xboth_pa both_b up_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ single pull-up as the inverter
xboth_pb both_b dn_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as both_pa
xreset_na reset both_b reset_stack vss sky130_fd_pr__nfet_01v8 w=1.43 l=0.15 ad=0.415 as=0.415 pd=3.44 ps=3.44 $ sized up for the four reset inputs
xreset_nb reset_stack rst_n vss vss sky130_fd_pr__nfet_01v8 w=1.43 l=0.15 ad=0.415 as=0.415 pd=3.44 ps=3.44 $ as reset_na
xreset_pa reset both_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.43 l=0.15 ad=0.415 as=0.415 pd=3.44 ps=3.44 $ scaled with the nfets
xreset_pb reset rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.43 l=0.15 ad=0.415 as=0.415 pd=3.44 ps=3.44 $ as reset_pa

* UP OUTPUTS
xup_split_n up_true_b up_q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ logic minimum
xup_split_p up_true_b up_q vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ wide, matches the falling edge through the pass gate
xup_pass_n up_true vdd up_q vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.246 as=0.246 pd=2.28 ps=2.28 $ always on, matches the delay of up_split
xup_pass_p up_true vss up_q vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ as up_pass_n
xup_tie_a_n up_true_b up_true vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, pulls the split edges together
xup_tie_a_p up_true_b up_true vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak as the nfet
xup_tie_b_n up_true up_true_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak as up_tie_a
xup_tie_b_p up_true up_true_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak as the nfet
xup_drive_n up up_true_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives pump 1 and up to 16 pump 2 switches
xup_drive_p up up_true_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet for equal edges
xup_drive_b_n upb up_true vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to up_drive
xup_drive_b_p upb up_true vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to up_drive

* DN OUTPUTS
xdn_split_n dn_true_b dn_q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ logic minimum
xdn_split_p dn_true_b dn_q vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ wide, matches the falling edge through the pass gate
xdn_pass_n dn_true vdd dn_q vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.246 as=0.246 pd=2.28 ps=2.28 $ always on, matches the delay of dn_split
xdn_pass_p dn_true vss dn_q vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ as dn_pass_n
xdn_tie_a_n dn_true_b dn_true vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, pulls the split edges together
xdn_tie_a_p dn_true_b dn_true vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak as the nfet
xdn_tie_b_n dn_true dn_true_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak as dn_tie_a
xdn_tie_b_p dn_true dn_true_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak as the nfet
xdn_drive_n dn dn_true_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives pump 1 and up to 16 pump 2 switches
xdn_drive_p dn dn_true_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet for equal edges
xdn_drive_b_n dnb dn_true vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to dn_drive
xdn_drive_b_p dnb dn_true vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to dn_drive

* WIDE ERROR FLAG
xref_tap_n ref_tap_b ref vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ one gate of load on ref
xref_tap_p ref_tap_b ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the nfet
xref_wide_n ref_wide ref_tap_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ logic minimum
xref_wide_p ref_wide ref_tap_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the nfet
xfb_tap_n fb_tap_b fb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ matches the ref_tap load on fb
xfb_tap_p fb_tap_b fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the nfet
xref_delay_1_n ref_delay_1 ref_wide vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, six stages make about 1 ns
xref_delay_1_p ref_delay_1 ref_wide vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as the nfet
xref_delay_2_n ref_delay_2 ref_delay_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, six stages make about 1 ns
xref_delay_2_p ref_delay_2 ref_delay_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as the nfet
xref_delay_3_n ref_delay_3 ref_delay_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, six stages make about 1 ns
xref_delay_3_p ref_delay_3 ref_delay_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as the nfet
xref_delay_4_n ref_delay_4 ref_delay_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, six stages make about 1 ns
xref_delay_4_p ref_delay_4 ref_delay_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as the nfet
xref_delay_5_n ref_delay_5 ref_delay_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, six stages make about 1 ns
xref_delay_5_p ref_delay_5 ref_delay_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as the nfet
xref_delay_6_n ref_late ref_delay_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, six stages make about 1 ns
xref_delay_6_p ref_late ref_delay_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as the nfet
xdn_delay_1_n dn_delay_1 dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, six stages make about 1 ns
xdn_delay_1_p dn_delay_1 dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as the nfet
xdn_delay_2_n dn_delay_2 dn_delay_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, six stages make about 1 ns
xdn_delay_2_p dn_delay_2 dn_delay_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as the nfet
xdn_delay_3_n dn_delay_3 dn_delay_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, six stages make about 1 ns
xdn_delay_3_p dn_delay_3 dn_delay_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as the nfet
xdn_delay_4_n dn_delay_4 dn_delay_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, six stages make about 1 ns
xdn_delay_4_p dn_delay_4 dn_delay_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as the nfet
xdn_delay_5_n dn_delay_5 dn_delay_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, six stages make about 1 ns
xdn_delay_5_p dn_delay_5 dn_delay_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as the nfet
xdn_delay_6_n dn_late dn_delay_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, six stages make about 1 ns
xdn_delay_6_p dn_late dn_delay_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as the nfet
xeither_na either upb either_stack vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series, so twice the inverter nfet
xeither_nb either_stack dnb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as either_na
xeither_pa either upb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ single pull-up as the inverter
xeither_pb either dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as either_pa

* MATCHING LOADS
xup_balance_n up_balance up vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ same gate load as the either gate on upb
xup_balance_p up_balance up vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ output left open
xdn_balance_n dn_balance dn vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ same gate load as the either gate on dnb
xdn_balance_p dn_balance dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ output left open
xdnb_balance_n dnb_balance dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same gate load as the dn delay line
xdnb_balance_p dnb_balance dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ output left open

* LATE FLIP-FLOP
xlate_clk_n late_clk_b ref_late vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ logic minimum
xlate_clk_p late_clk_b ref_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the nfet for equal edges
xlate_master_pass_na late_master_b either late_master_pass_ns vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ logic minimum
xlate_master_pass_ne late_master_pass_ns late_clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ as late_master_pass_na
xlate_master_pass_pa late_master_b either late_master_pass_ps vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as the logic pull-up
xlate_master_pass_pe late_master_pass_ps ref_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as late_master_pass_pa
xlate_master_n late_master late_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ logic minimum
xlate_master_p late_master late_master_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the nfet for equal edges
xlate_master_hold_na late_master_b late_master late_master_hold_ns vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ keeper, logic minimum
xlate_master_hold_ne late_master_hold_ns ref_late vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ as late_master_hold_na
xlate_master_hold_pa late_master_b late_master late_master_hold_ps vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as the logic pull-up
xlate_master_hold_pe late_master_hold_ps late_clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as late_master_hold_pa
xlate_slave_pass_na late_b late_master late_slave_pass_ns vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ logic minimum
xlate_slave_pass_ne late_slave_pass_ns ref_late vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ as late_slave_pass_na
xlate_slave_pass_pa late_b late_master late_slave_pass_ps vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as the logic pull-up
xlate_slave_pass_pe late_slave_pass_ps late_clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as late_slave_pass_pa
xlate_slave_n late_q late_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ logic minimum
xlate_slave_p late_q late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the nfet for equal edges
xlate_slave_hold_na late_b late_q late_slave_hold_ns vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ keeper, logic minimum
xlate_slave_hold_ne late_slave_hold_ns late_clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ as late_slave_hold_na
xlate_slave_hold_pa late_b late_q late_slave_hold_ps vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as the logic pull-up
xlate_slave_hold_pe late_slave_hold_ps ref_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as late_slave_hold_pa

* EARLY FLIP-FLOP
xearly_clk_n early_clk_b ref_wide vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ logic minimum
xearly_clk_p early_clk_b ref_wide vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the nfet for equal edges
xearly_master_pass_na early_master_b dn_late early_master_pass_ns vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ logic minimum
xearly_master_pass_ne early_master_pass_ns early_clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ as early_master_pass_na
xearly_master_pass_pa early_master_b dn_late early_master_pass_ps vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as the logic pull-up
xearly_master_pass_pe early_master_pass_ps ref_wide vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as early_master_pass_pa
xearly_master_n early_master early_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ logic minimum
xearly_master_p early_master early_master_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the nfet for equal edges
xearly_master_hold_na early_master_b early_master early_master_hold_ns vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ keeper, logic minimum
xearly_master_hold_ne early_master_hold_ns ref_wide vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ as early_master_hold_na
xearly_master_hold_pa early_master_b early_master early_master_hold_ps vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as the logic pull-up
xearly_master_hold_pe early_master_hold_ps early_clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as early_master_hold_pa
xearly_slave_pass_na early_b early_master early_slave_pass_ns vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ logic minimum
xearly_slave_pass_ne early_slave_pass_ns ref_wide vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ as early_slave_pass_na
xearly_slave_pass_pa early_b early_master early_slave_pass_ps vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as the logic pull-up
xearly_slave_pass_pe early_slave_pass_ps early_clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as early_slave_pass_pa
xearly_slave_n early_q early_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ logic minimum
xearly_slave_p early_q early_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the nfet for equal edges
xearly_slave_hold_na early_b early_q early_slave_hold_ns vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ keeper, logic minimum
xearly_slave_hold_ne early_slave_hold_ns early_clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ as early_slave_hold_na
xearly_slave_hold_pa early_b early_q early_slave_hold_ps vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as the logic pull-up
xearly_slave_hold_pe early_slave_hold_ps ref_wide vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as early_slave_hold_pa

xwide_na wide late_b wide_stack vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ OR of the two flags
xwide_nb wide_stack early_b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as wide_na
xwide_pa wide late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ single pull-up as the inverter
xwide_pb wide early_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as wide_pa
.ends pfd
