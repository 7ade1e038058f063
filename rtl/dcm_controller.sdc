# ------------------------------------------------------------------------------
# dcm_controller.sdc  --  timing constraints of the controller
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# The comparators' SR latches change 1.5 ns after the falling edge, which
# leaves 1 ns to the rising edge for the trims, target_sample and every word.
set_input_delay 1.5 -clock clk -clock_fall [get_ports {above_target above_lower above_upper}]

# EN is asynchronous and synchronised inside, and it gates the clamps directly.
set_input_delay 0.0 -clock clk [get_ports en]
set_false_path -from [get_ports en]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# Each phase latches its word at its own rising edge, so a word must settle
# by the master rising edge. The trims and cal switch analog nodes and only
# need to settle within the cycle.
set_output_delay 0.0 -clock clk [get_ports {word[*]}]
set_output_delay 0.0 -clock clk [get_ports {trim_target[*] trim_lower[*] trim_upper[*] cal ready}]

set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {above_target above_lower above_upper en}]
