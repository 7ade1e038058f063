# ------------------------------------------------------------------------------
# routed.tcl  --  routed netlist, parasitics and output delays
# ------------------------------------------------------------------------------

set out $::env(OUT)
read_db $::env(ODB)

# Escaped names become plain ones, so the netlist reads alike in Icarus, in
# OpenSTA and in its SPEF.
set block [ord::get_db_block]
foreach inst [$block getInsts] {
    set name [$inst getName]
    set plain [regsub -all {[^A-Za-z0-9_]} $name _]
    if {$plain ne $name} {
        while {[$block findInst $plain] ne "NULL"} {
            append plain _
        }
        $inst rename $plain
    }
}
write_verilog $out/dcm_controller.v

# ------------------------------------------------------------------------------
# Parasitics and delays
# ------------------------------------------------------------------------------
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 $::env(CORNER)
extract_parasitics -ext_model_file $::env(RC_RULES)
write_spef $out/$::env(CORNER).spef

# ------------------------------------------------------------------------------
# Output delays
# ------------------------------------------------------------------------------
# Each output's latest arrival after the event that launches it: the clock
# edge for a register, or the decision for a path from an input.
set delays [open $out/$::env(CORNER).delays w]
foreach port [get_ports -filter "direction == output" *] {
    set name [get_full_name $port]
    report_checks -to $port -path_delay max -unconstrained -digits 4 > $out/path.rpt
    set file [open $out/path.rpt]
    set text [read $file]
    close $file

    # the first clock edge launches, a later one captures
    set edge {}
    set external 0.0
    set arrival {}
    foreach line [split $text "\n"] {
        if {$edge eq {}} {
            regexp {^\s+\S+\s+(\S+)\s+clock \S+ \((rise|fall) edge\)} $line -> edge
        }
        regexp {^\s+(\S+)\s+\S+\s+[v^] input external delay} $line -> external
        if {$arrival eq {}} {
            regexp {^\s+(\S+)\s+data arrival time} $line -> arrival
        }
    }
    if {$edge eq {}} {
        set edge 0.0
    }
    if {$arrival eq {}} {
        error "routed.tcl: no path reaches $name"
    }
    puts $delays [format "%-18s %.4f" $name [expr {$arrival - $edge - $external}]]
}
close $delays
file delete $out/path.rpt
