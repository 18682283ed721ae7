.subckt d2s inp inn out vbn vdd vss
bout out vss v = 0.9 + 0.9 * tanh(20 * (v(inp) - v(inn)))
.ends d2s
