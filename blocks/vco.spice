.include delay_cell.spice
.include band_slice.spice

.subckt vco vbn vbp band0 band1 band2 outp0 outp1 outp2 outp3 outp4 outn0 outn1 outn2 outn3 outn4 vdd vss

* RING
xstage0 outn4 outp4 outp0 outn0 vbn vbp vdd vss delay_cell
xstage1 outp0 outn0 outp1 outn1 vbn vbp vdd vss delay_cell
xstage2 outp1 outn1 outp2 outn2 vbn vbp vdd vss delay_cell
xstage3 outp2 outn2 outp3 outn3 vbn vbp vdd vss delay_cell
xstage4 outp3 outn3 outp4 outn4 vbn vbp vdd vss delay_cell

* BAND BANK
xband0 outp0 outn0 band0 band1 band2 vdd vss band_slice
xband1 outp1 outn1 band0 band1 band2 vdd vss band_slice
xband2 outp2 outn2 band0 band1 band2 vdd vss band_slice
xband3 outp3 outn3 band0 band1 band2 vdd vss band_slice
xband4 outp4 outn4 band0 band1 band2 vdd vss band_slice
.ends vco
