# ------------------------------------------------------------------------------
# report.tcl  --  slack, antennas and opens of the routed controller
# ------------------------------------------------------------------------------

set corner $::env(CORNER)

read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------------
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $::env(RC_RULES)

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
puts "setup_slack_${corner}_ns = [format %.3f [sta::worst_slack -max]]"
puts "hold_slack_${corner}_ns = [format %.3f [sta::worst_slack -min]]"

# ------------------------------------------------------------------------------
# Antennas and opens
# ------------------------------------------------------------------------------
if {$corner eq "slow"} {
    set unrouted 0
    foreach net [[ord::get_db_block] getNets] {
        set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
        if {![$net isSpecial] && $pins > 1 && [$net getWire] eq "NULL"} {
            puts "unrouted net [$net getName]"
            incr unrouted
        }
    }
    puts "antenna_violations = [check_antennas]"
    puts "unrouted_nets = $unrouted"
}
