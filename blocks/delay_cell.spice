.subckt delay_cell inp inn outp outn vbn vbp vdd vss

* INPUT PAIR
xpair_n outn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ minimum length, so the tail keeps its headroom at the fast window edge
xpair_p outp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xpair_n

* TAIL
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sixteen 1 um fingers, each the pump's unit tail, so x = 1/16 at every corner

* SYMMETRIC LOADS
xdiode_n outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ lvt at its minimum length, so the load still conducts at vdd - vctrl = 0.55 V; eight fingers of the pump source's width
xbias_n outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal to the diode for a symmetric load
xdiode_p outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to xdiode_n
xbias_p outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to xbias_n
.ends delay_cell
