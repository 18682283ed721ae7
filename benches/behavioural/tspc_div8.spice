.subckt tspc_div8 clk rst_n out vdd vss
.model cross adc_bridge(in_low=0.8 in_high=1.0)
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p)
.model gate_inv d_inverter(rise_delay=1p fall_delay=1p)
.model tie_low d_pulldown(load=0)
abridge [clk rst_n] [dclk drst] cross
ainv drst clear gate_inv
aset nset tie_low
a1 q1b dclk nset clear q1 q1b flop
a2 q2b q1b nset clear q2 q2b flop
a3 q3b q2b nset clear q3 q3b flop
aout [q3] [out] drive
.ends tspc_div8
