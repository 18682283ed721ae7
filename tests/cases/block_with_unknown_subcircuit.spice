.subckt bad_ring in out vdd vss
x1 in out vdd vss nokit_inverter
.ends bad_ring
