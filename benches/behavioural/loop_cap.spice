.subckt loop_cap vctrl band0 band1 band2 vdd vss c1=48.6p
cfix vctrl vdd {c1}
.ends loop_cap
