.subckt out_buffer inp inn out vbn vdd vss

* INPUT PAIR
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three quarters of the d2s tail, the trim pair takes the rest of the budget
xinp da inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as d2s, so this ring stage sees the load of the dummy stages
xinn db inn tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xinp

* PFET LOADS
xloada da da vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as d2s, larger loads slow amp and spread the duty more
xloadb db db vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xloada

* PUSH-PULL OUTPUT
xup amp da vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1:1 mirror of side a pulls up
xmirb dc db vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1:1 mirror of side b
xdiode dc dc vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pfet width for equal drive
xdown amp dc vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.3 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ 1.17 times xdiode, as d2s
cw_amp amp vss 0.5f

* SQUARING INVERTERS
xinv1p mid amp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small first stage keeps amp fast
xinv1n mid amp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pfet to nfet 2:1 centres the threshold
xinv2p conv mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fan-out of two
xinv2n conv mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2:1 as xinv1
cw_mid mid vss 0.5f

* OUTPUT DRIVER
xdrv1p drive conv vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper of three
xdrv1n drive conv vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2:1 as xdrv1p
xdrv2p out drive vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 40 ps edges into 50 fF
xdrv2n out drive vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2:1 as xdrv2p
cw_drive drive vss 1f
cw_out out vss 3f

* DUTY AVERAGING
* out and drive are complements, so avg_out minus avg_drive is zero only at 50% duty.
* Both filters start at opposite rails at power-up and settle within 20 output cycles.
xavg_out_r out avg_out vss sky130_fd_pr__res_high_po w=0.69 l=66 $ about 34 kOhm, with 100 fF a 3.5 ns time constant; high_po because the xhigh_po voltage coefficient overflows during gmin stepping
xavg_out_c avg_out vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF keeps the 800 MHz ripple near 0.1 V
xavg_drive_r drive avg_drive vss sky130_fd_pr__res_high_po w=0.69 l=66 $ matches xavg_out_r
xavg_drive_c avg_drive vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matches xavg_out_c

* DUTY TRIM PAIR
* The pair draws its tail from the diode loads, so the mirrors add a DC current at amp that moves
* the two edges of out apart or together. A high avg_out pulls more from db and shortens the high time.
xtrim_tail trim vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two thirds of xtail, sets the trim range
xtrim_b db avg_out trim vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for more gm per current, which sets the loop gain
xtrim_a da avg_drive trim vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xtrim_b
.ends out_buffer
