#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  --  stock OpenROAD flow of the controller, and its report
# ------------------------------------------------------------------------------
set -u

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
results=$work/results/sky130hd/dcm_controller/base
reports=$work/reports/sky130hd/dcm_controller/base
libraries=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib
rc_rules=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/openlane

fail() {
    echo "flow: $*" >&2
    exit 2
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
# The flow's own make lvs cannot read the kit's CDL, so it stops at the GDS.
build() {
    [ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the stock flow"
    mkdir -p "$work" || fail "cannot create $work"
    cd "$work" || fail "cannot enter $work"
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        DCM_ROOT="$root" PDK_ROOT="${PDK_ROOT:-/opt/pdk}" NUM_CORES="${FLOW_CORES:-4}" finish > "$work/flow.log" 2>&1 \
        || { tail -30 "$work/flow.log" >&2; fail "the stock flow failed, see $work/flow.log"; }
    [ -f "$results/6_final.odb" ] || fail "the flow left no 6_final.odb"
    grep -E '^Total ' "$work/flow.log" | tail -1
    routed
}

# ------------------------------------------------------------------------------
# Routed views for the benches
# ------------------------------------------------------------------------------
# Icarus under d_cosim cannot hold events ahead of ngspice's time, so the
# routed netlist runs with 1 ps unit delays, and its output delays at each
# corner go to the deck as digital delays. The d_cosim image must have a path
# in lower case, since ngspice lowers sim_args.
routed() {
    local out=$work/routed models=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    local corner liberty rules
    mkdir -p "$out" || fail "cannot create $out"
    case "$out" in *[A-Z]*) fail "$out has capitals, which d_cosim cannot open";; esac

    while read -r corner liberty rules; do
        CORNER=$corner LIBERTY=$libraries/$liberty RC_RULES=$rc_rules/$rules ODB=$results/6_final.odb \
            SDC=$root/rtl/dcm_controller.sdc OUT=$out \
            openroad -no_init -no_splash -exit "$root/flow/routed.tcl" > "$out/$corner.log" 2>&1 \
            || { tail -20 "$out/$corner.log" >&2; fail "routed views at $corner failed"; }
        [ "$(wc -l < "$out/$corner.delays")" -eq 39 ] || fail "$corner.delays does not hold 39 outputs"
    done < <(printf '%s\n' \
        "slow sky130_fd_sc_hd__ss_n40C_1v76.lib rules.openrcx.sky130A.max.calibre" \
        "tt   sky130_fd_sc_hd__tt_025C_1v80.lib rules.openrcx.sky130A.nom.calibre" \
        "fast sky130_fd_sc_hd__ff_100C_1v95.lib rules.openrcx.sky130A.min.calibre")

    sed 's/^module dcm_controller *(/module dcm_controller_routed (/' "$out/dcm_controller.v" \
        > "$out/dcm_controller_routed.v"
    grep -q '^module dcm_controller_routed (' "$out/dcm_controller_routed.v" || fail "cannot rename the routed module"
    iverilog -g2012 -DDCM_ROUTED -DFUNCTIONAL '-DUNIT_DELAY=#0.001' -s dcm_controller_cosim \
        -o "$out/dcm_controller.vvp" "$root"/rtl/dcm_clock_gate.sv "$root"/rtl/dcm_word_select.sv \
        "$root"/rtl/dcm_late_select.sv "$root"/rtl/dcm_controller.sv "$root/rtl/dcm_controller_cosim.sv" \
        "$out/dcm_controller_routed.v" "$models/primitives.v" "$models/sky130_fd_sc_hd.v" \
        > "$out/iverilog.log" 2>&1 \
        || { tail -20 "$out/iverilog.log" >&2; fail "the routed d_cosim image does not compile"; }
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
# Each library corner is timed alone, on parasitics that the kit's own rules
# extract from the routed design: maximum RC at slow, minimum at fast.
corner_slack() {
    local corner=$1 liberty=$2 rules=$3 log=$work/report_$1.log
    [ -f "$liberty" ] || fail "$liberty is missing"
    [ -f "$rules" ] || fail "$rules is missing"
    CORNER=$corner LIBERTY=$liberty RC_RULES=$rules ODB=$results/6_final.odb SDC=$root/rtl/dcm_controller.sdc \
        openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "$log" 2>&1 \
        || { tail -20 "$log" >&2; fail "the $corner report failed, see $log"; }
    grep -qE '^\[ERROR' "$log" && { grep -E '^\[ERROR' "$log" >&2; fail "the $corner report has errors"; }
    for figure in setup_slack hold_slack; do
        grep -E "^${figure}_${corner}_ns = -?[0-9.]+$" "$log" || fail "the $corner report printed no $figure"
    done
    if [ "$corner" = slow ]; then
        grep -E '^antenna_violations = [0-9]+$' "$log" || fail "the report printed no antenna count"
        grep -E '^unrouted_nets = [0-9]+$' "$log" || fail "the report printed no count of open nets"
    fi
}

# The kit's KLayout deck on the flow's GDS, front and back end and the grid,
# on one thread. Its report holds one item for each violation.
kit_drc() {
    local deck=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
    local report=$work/klayout_drc.xml
    command -v klayout >/dev/null || fail "klayout is not on PATH"
    [ -f "$deck" ] || fail "$deck is missing"
    [ -f "$results/6_final.gds" ] || fail "$results/6_final.gds is missing"
    rm -f "$report"
    klayout -b -r "$deck" -rd input="$results/6_final.gds" -rd report="$report" \
        -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 > "$work/klayout_drc.log" 2>&1 \
        || { tail -20 "$work/klayout_drc.log" >&2; fail "KLayout's DRC failed"; }
    grep -q '</report-database>' "$report" 2>/dev/null || fail "KLayout's DRC wrote no whole report"
    grep -o '<item>' "$report" | wc -l
}

report() {
    command -v openroad >/dev/null || fail "openroad is not on PATH"
    [ -f "$results/6_final.odb" ] || fail "$results/6_final.odb is missing (make flow)"
    [ -f "$reports/5_route_drc.rpt" ] || fail "the router's DRC report is missing"

    corner_slack slow "$libraries/sky130_fd_sc_hd__ss_n40C_1v76.lib" "$rc_rules/rules.openrcx.sky130A.max.calibre" \
        > "$work/report_slow.txt" || exit 2
    corner_slack fast "$libraries/sky130_fd_sc_hd__ff_n40C_1v95.lib" "$rc_rules/rules.openrcx.sky130A.min.calibre" \
        > "$work/report_fast.txt" || exit 2
    cat "$work/report_slow.txt" "$work/report_fast.txt" | grep slack

    # the router writes one "violation type" block for each DRC violation
    local drc antenna unrouted klayout_drc
    drc=$(grep -c 'violation type' "$reports/5_route_drc.rpt")
    antenna=$(sed -n 's/^antenna_violations = //p' "$work/report_slow.txt")
    unrouted=$(sed -n 's/^unrouted_nets = //p' "$work/report_slow.txt")
    klayout_drc=$(kit_drc) || exit 2
    echo "drc_violations = $drc"
    echo "klayout_drc_violations = $klayout_drc"
    echo "antenna_violations = $antenna"
    echo "unrouted_nets = $unrouted"
    echo "violations = $((drc + klayout_drc + antenna + unrouted))"
}

case "${1:-}" in
    build)  build ;;
    routed) routed ;;
    report) report ;;
    *)      fail "usage: run.sh build|routed|report" ;;
esac
