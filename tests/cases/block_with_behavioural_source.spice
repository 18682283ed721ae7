.subckt bad_vco vctrl out vdd vss
bring out vss v = 0.9 + 0.9 * sin(6.283e9 * time)
cw_out out vss 2f
.ends bad_vco
