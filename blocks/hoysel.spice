.subckt hoysel ref rst_n reg_write reg_addr0 reg_addr1
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7
+ reg_rdata0 reg_rdata1 reg_rdata2 reg_rdata3 reg_rdata4 reg_rdata5 reg_rdata6 reg_rdata7
+ irq clk_out vdd vss

* ANALOG CORE
* The logic's names are kept on the nets, and the core's pins differ only in name:
* pump_enable is the PFD's active-low reset rst_n, so 1 runs the PFD and the pumps.
* pump_hold is the core's hold, and 1 opens both pumps' outputs.
* vctrl_preset[0] and [1] are the preset cell's sel0 and sel1 (preset0, preset1).
* The divided clock and the PFD's flags return to the logic as clk_fb, pfd_wide and pfd_outside.
xcore ref pd pump_enable pump_hold band0 band1 band2 vctrl_preset0 vctrl_preset1 div_rst_n
+ clk_out clk_fb pfd_wide pfd_outside vdd vss pll_core

* CONTROL LOGIC
* Ports in the RTL module's order with each bus's most significant bit first, so a deck can fill
* pll_ctrl with the routed gate netlist or with a co-simulation wrapper alike.
xctrl ref rst_n clk_fb pfd_wide pfd_outside reg_addr1 reg_addr0
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0 reg_write
+ reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4 reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0 irq
+ pd vctrl_preset1 vctrl_preset0 pump_enable pump_hold div_rst_n band2 band1 band0 vdd vss pll_ctrl
.ends hoysel
