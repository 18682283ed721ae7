# Port delays are set again on the built tree before repair, because the SDC propagates the
# clocks only once ::clock_tree_built is set.
set ::clock_tree_built 1
source $::env(PLL_CTRL_SDC)
repair_timing_helper
detailed_placement
