* Ports of a flat vco listed in another order than the schematic's, with a continuation line
.subckt vco vss vdd outn4 outp4 outn3 outp3 outn2 outp2 outn1 outp1
+ outn0 outp0 vbp vbn band2 band1 band0
xstage0_tail x1_src vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
c1 x1_src vss 1f
.ends vco

.subckt out_buffer inp inn out vbn vdd vss
.ends out_buffer

.subckt d2s inp inn out vbn vdd vss
.ends d2s
