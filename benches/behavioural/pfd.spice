.subckt pfd ref fb rst_n up upb dn dnb wide outside vdd vss
.model cross adc_bridge(in_low=0.8 in_high=1.0)
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p)
.model gate_and d_and(rise_delay=150p fall_delay=150p)
.model gate_inv d_inverter(rise_delay=10p fall_delay=10p)
abridge [ref fb rst_n] [dref dfb den] cross
aone one one_high
.model one_high d_pullup(load=0)
aup one dref nset clr dup dupb flop
adn one dfb nset clr ddn ddnb flop
.model tie_low d_pulldown(load=0)
aset nset tie_low
aand [dup ddn] both gate_and
aenb den nen gate_inv
aor [both nen] clr or2
.model or2 d_or(rise_delay=10p fall_delay=10p)
aout [dup dupb ddn ddnb] [up upb dn dnb] drive
* Each side's set, delayed by the 100 ps window, is sampled by the other side's set, so the two input edges are compared.
.model window_delay d_buffer(rise_delay=100p fall_delay=100p)
aup_near dup up_near window_delay
adn_near ddn dn_near window_delay
alag up_near ddn nset nset lag lag_b flop
alead dn_near dup nset nset lead lead_b flop
aoutside [lag lead] doutside or2
aflag [doutside] [outside] drive
cw_wide wide vss 1f
rwide wide vss 1meg
.ends pfd
