current_design pll_ctrl

# CLOCKS
set reference_period 10.0

# clk_fb is timed at 333 MHz, not at its 100 MHz in lock, because the logic must count it while
# the ring runs away to the clamp floor. The divider works to 1.1 times the ring's highest
# reachable frequency (2.2 GHz at ff_cold), which puts fb at up to 304 MHz.
set feedback_period 3.0

create_clock -name clk_ref -period $reference_period [get_ports clk_ref]
create_clock -name clk_fb -period $feedback_period [get_ports clk_fb]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# PORTS
set clock_ports [get_ports {clk_ref clk_fb}]
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set asynchronous_inputs [get_ports {rst_n pfd_wide pfd_outside}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

# Before the tree this is plain -clock clk_ref, and after it the delays count from the clock's
# mean arrival at the registers instead of its ideal edge at the port.
source $::env(SIGNOFF_SDC_TCL)
set reference [at_mean_arrival clk_ref]
set outside_delay 3.0

set_input_delay {*}$reference -max $outside_delay $register_inputs
set_input_delay {*}$reference -min 0.5 $register_inputs
set_input_delay {*}$reference 0.0 $asynchronous_inputs
set_output_delay {*}$reference -max $outside_delay [all_outputs]
set_output_delay {*}$reference -min 0.0 [all_outputs]

# CROSSINGS
# Gray count of clk_fb into the first synchroniser stage. One feedback period bounds the skew
# between its bits, so the sampled word is at most one count old.
set_max_delay -ignore_clock_latency $feedback_period -from [get_clocks clk_fb] -to [get_clocks clk_ref]
# Hold is meaningless between unrelated clocks
set_false_path -hold -from [get_clocks clk_fb] -to [get_clocks clk_ref]

# The reference's Gray count into the feedback watch, bounded as above. The internal reset clears
# the Gray counter, and div_rst_n the watch, while the divider is held, so clk_fb is stopped
# whenever either reset is released. The loss acknowledge and irq enable have two-flop
# synchronisers.
set_max_delay -ignore_clock_latency $feedback_period -from [get_clocks clk_ref] -to [get_clocks clk_fb]
# Removal check against a stopped clock
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_fb]

# The feedback side's loss flags reach irq, pump_hold and reg_rdata with no reference edge.
# They get one feedback period beyond the delay outside the block.
set feedback_outputs [get_ports {irq pump_hold reg_rdata[*]}]
set_max_delay -ignore_clock_latency [expr {$feedback_period + $outside_delay}] \
  -from [get_clocks clk_fb] -to $feedback_outputs
# Read asynchronously outside the block
set_false_path -hold -from [get_clocks clk_fb] -to $feedback_outputs

# PFD flags into their two-flop synchronisers, bounded to leave the first stage most of a cycle
# to settle
set_max_delay -ignore_clock_latency 2.0 -from [get_ports {pfd_wide pfd_outside}]
# Asynchronous flags
set_false_path -hold -from [get_ports {pfd_wide pfd_outside}]

# Asynchronous reset into the reset synchroniser, which releases it on clk_ref
set_max_delay -ignore_clock_latency 2.0 -from [get_ports rst_n]
# Asserted without a clock
set_false_path -hold -from [get_ports rst_n]
