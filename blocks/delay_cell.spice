.subckt delay_cell inp inn outp outn vbn vbp vdd vss

* INPUT PAIR
xpair_n outn inp tail vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ minimum length, so the tail keeps its headroom at the fast window edge
xpair_p outp inn tail vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ matched to xpair_n

* TAIL
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20.8 l=0.5 nf=16 ad=6.032 as=6.032 pd=42.18 ps=42.18 $ sixteen 1.3 um fingers, the cell 1.3 times its first width at the same density so the fixed wire and converter load weighs less (1.4 took tt past 8 mW); a pump's unit finger carries about a 21st

* SYMMETRIC LOADS
xdiode_n outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.35 nf=8 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ lvt at its minimum length, so the load still conducts at vdd - vctrl = 0.55 V; eight fingers, each 1.3 times the pump source's width
xbias_n outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.35 nf=8 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ equal to the diode for a symmetric load
xdiode_p outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.35 nf=8 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ matched to xdiode_n
xbias_p outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.35 nf=8 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ matched to xbias_n
.ends delay_cell
