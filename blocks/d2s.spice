.subckt d2s inp inn out vbn vdd vss

* INPUT PAIR
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter of a ring tail at the same length, so the speed tracks the ring
xinp da inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate to keep the ring stage load low
xinn db inn tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xinp

* PFET LOADS
xloada da da vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ diode load, long for mirror matching
xloadb db db vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xloada

* PUSH-PULL OUTPUT
xup amp da vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1:1 mirror of side a pulls up
xmirb dc db vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1:1 mirror of side b
xdiode dc dc vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pfet width for equal drive
xdown amp dc vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.3 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ 1.17 times xdiode, speeds the slower pull-down path to centre the duty cycle
cw_amp amp vss 0.5f

* INVERTERS
xinv1p mid amp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small first stage keeps amp fast
xinv1n mid amp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pfet to nfet 2:1 centres the threshold
xinv2p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the divider clock or the buffer chain
xinv2n out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2:1 ratio as xinv1
cw_mid mid vss 0.5f
.ends d2s
