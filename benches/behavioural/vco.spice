.subckt vco vbn vbp band0 band1 band2 outp0 outp1 outp2 outp3 outp4 outn0 outn1 outn2 outn3 outn4 vdd vss
+ f0=814e6 v0=0.913 kv=1.94e9 kp=0.736e9
* phase in cycles integrates the instantaneous frequency
bfreq vss phase i = {f0} - {kv} * (v(vbn) - {v0}) - {kp} * (v(vbp) - v(vbn))
cphase phase vss 1
.ic v(phase)=0
bp0 outp0 vss v = 0.9 + 0.9 * tanh(8 * sin(6.283185307 * v(phase)))
bn0 outn0 vss v = 0.9 - 0.9 * tanh(8 * sin(6.283185307 * v(phase)))
bp2 outp2 vss v = 0.9 + 0.9 * tanh(8 * sin(6.283185307 * v(phase) - 2.513274))
bn2 outn2 vss v = 0.9 - 0.9 * tanh(8 * sin(6.283185307 * v(phase) - 2.513274))
rp1 outp1 vss 1meg
rn1 outn1 vss 1meg
rp3 outp3 vss 1meg
rn3 outn3 vss 1meg
rp4 outp4 vss 1meg
rn4 outn4 vss 1meg
.ends vco
