# ------------------------------------------------------------------------------
# dcm_controller_sta.tcl  --  setup and hold slack of the synthesised controller
# ------------------------------------------------------------------------------

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design dcm_controller
read_sdc $::env(SDC)

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -digits 3
puts "setup_slack_ns = [format %.3f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [sta::worst_slack -min]]"
exit
