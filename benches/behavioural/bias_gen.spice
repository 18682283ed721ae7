.subckt bias_gen vctrl pd vbn vbp vdd vss gmr=0.226m cvbp=0.17p
* vbn carries vctrl, vbp follows it through the VBP buffer's conductance
evbn vbn vss vctrl vss 1
gbuf vbp vss vbp vctrl {gmr}
cvbp vbp vss {cvbp}
.ends bias_gen
