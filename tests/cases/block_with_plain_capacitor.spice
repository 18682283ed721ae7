.subckt bad_cap vctrl vdd vss
c1 vctrl vdd 30p
.ends bad_cap
