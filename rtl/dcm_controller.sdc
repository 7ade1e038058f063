# ------------------------------------------------------------------------------
# dcm_controller.sdc  --  timing constraints of the controller
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Measured figures
# ------------------------------------------------------------------------------
# Comparator decision after the falling edge of the IP's CLK pin, 2 mV
# overdrive, loaded as in the core with this block's pins: 2.22 ns at slow,
# 1.48 ns at fast, 0.30 ns edges (benches/blocks/comparator_delay.sp). The
# clock buffer delays this block's clock by 0.14 to 0.23 ns, so the input
# delays take 0.14 ns off the latest and 0.23 ns off the earliest.
# Phase clock pin to the closing of the word latch through dcm_clock_delay on
# the extracted phase: 1.35 ns at fast, 2.06 ns at slow (benches/clock_delay.sp).
set decision_latest      2.08
set decision_earliest    1.25
set decision_slew        0.30
set latch_close_earliest 1.33
set latch_close_latest   2.20

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# The measured delays include the comparator driving this block's pins, so
# the ports take the measured slew and no driving cell.
set decisions [get_ports {above_target above_lower above_upper}]
set_input_delay -max $decision_latest   -clock clk -clock_fall $decisions
set_input_delay -min $decision_earliest -clock clk -clock_fall $decisions
set_input_transition $decision_slew $decisions

# EN is asynchronous and synchronised inside, and it gates the clamps directly.
set_input_delay 0.0 -clock clk [get_ports en]
set_false_path -from [get_ports en]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports en]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# Each phase latches its word when the latch closes, which dcm_clock_delay
# holds back from the phase clock's edge. The earliest close bounds setup and
# the latest hold, and both count from this block's clock pin, so the phase
# clock flop's own delay is left out of the setup credit.
set_output_delay -max [expr {-$latch_close_earliest}] -clock clk [get_ports {word[*]}]
set_output_delay -min [expr {-$latch_close_latest}]   -clock clk [get_ports {word[*]}]

# The reset holds for at least four cycles each way, and what it clears on a
# falling edge holds its value until cal rises after the release.
# The flops are found by their cell, whichever names synthesis gave them.
set history [get_cells -filter {ref_name =~ sky130_fd_sc_hd__df*} {*disable_history*}]
if {[llength $history] != 4} {
    error "dcm_controller.sdc: [llength $history] history flops found, 4 expected"
}
set_multicycle_path -setup 2 -from $history
set_multicycle_path -hold  1 -from $history

# The trims and cal switch analog nodes and only need to settle within the cycle.
set_output_delay 0.0 -clock clk [get_ports {trim_target[*] trim_lower[*] trim_upper[*] cal ready}]

set_load 0.02 [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
set_timing_derate -late  1.05
set_timing_derate -early 0.95
