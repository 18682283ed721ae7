.subckt charge_pump up upb dn dnb out vctrl vbn hold vdd vss icp=15.5u
bpump vdd out i = {icp} * (1 - v(hold)/1.8) * (v(dn)/1.8 - v(up)/1.8)
.ends charge_pump
