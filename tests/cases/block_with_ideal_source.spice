.subckt bad_bias vctrl vbn vdd vss
xload vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref vdd vbn 20u
.ends bad_bias
