.subckt bad_pump up out vbn vdd vss
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
sup out tail up vss ideal_switch
.model ideal_switch sw vt=0.9 ron=1 roff=1g
.ends bad_pump
