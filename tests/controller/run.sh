#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  --  controller tests in Icarus
# ------------------------------------------------------------------------------
set -u

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
build=${CONTROLLER_TEST_BUILD:-$root/build/controller_test}
tests=$root/tests/controller
rtl=("$root/rtl/dcm_clock_gate.sv" "$root/rtl/dcm_word_select.sv" "$root/rtl/dcm_late_select.sv"
     "$root/rtl/dcm_controller.sv")
defines=()

fail_to_run() {
    echo "controller tests cannot run: $*" >&2
    exit 2
}

# --gate runs the same tests on the synthesized netlist with the kit's models
if [ "${1:-}" = "--gate" ]; then
    models=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    netlist=$root/build/rtl/dcm_controller.synth.v
    [ -f "$netlist" ] || fail_to_run "$netlist is missing (make synth)"
    [ -f "$models/sky130_fd_sc_hd.v" ] || fail_to_run "the kit's cell models are missing"
    rtl=("$netlist" "$models/primitives.v" "$models/sky130_fd_sc_hd.v")
    defines=(-DGATE_LEVEL -DFUNCTIONAL "-DUNIT_DELAY=#0.1")
    build=$build/gate
elif [ $# -gt 0 ]; then
    fail_to_run "unknown option $1"
fi

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || fail_to_run "$tool is not on PATH"
done
mkdir -p "$build" || fail_to_run "cannot create $build"

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
compile() {
    local top=$1
    shift
    iverilog -g2012 -Wall "${defines[@]}" -s "$top" -o "$build/$top.vvp" "${rtl[@]}" "$@" \
        > "$build/$top.compile.log" 2>&1 \
        || { cat "$build/$top.compile.log" >&2; fail_to_run "$top does not compile"; }
}

compile calibration_test "$tests/dcm_plant.sv" "$tests/calibration_test.sv"
compile park_test        "$tests/dcm_plant.sv" "$tests/park_test.sv"
compile reset_test       "$tests/reset_test.sv"

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
# Each test prints one count; a test that ends without it could not run.
failures=0

figure() {
    local name=$1 log=$2 value
    value=$(sed -n "s/^$name = \([0-9][0-9]*\)$/\1/p" "$log" | tail -1)
    [ -n "$value" ] || fail_to_run "$(basename "$log" .log) printed no $name"
    echo "$value"
}

simulate() {
    local log=$1
    shift
    (cd "$build" && vvp -n "$@") > "$log" 2>&1
    grep -E '^(plant |calibration case|park drop|override:|.*FAIL)' "$log"
}

# Around the model at each corner's parameters, 1 to 10 mA. The self-checks
# count into failures, the loop checks into a figure of their own.
loop_failures=0
if [ -z "${defines[*]}" ]; then
    for corner in tt slow fast; do
        log=$build/model_${corner}.log
        python3 "$root/model/records.py" checks --params "$root/model/params/$corner.txt" \
            --work "$build/model" --jobs 4 > "$log" 2>&1 || { cat "$log" >&2; fail_to_run "the model run at $corner failed"; }
        grep -E '^ +[0-9]+ ' "$log" | sed "s/^/model $corner /"
        failures=$((failures + $(figure check_failures "$log")))
        loop_failures=$((loop_failures + $(figure loop_failures "$log")))
    done

    # Random-walk decisions reach every override, hold and blanking case.
    log=$build/model_random.log
    python3 "$root/model/run_model.py" --params "$root/model/params/tt.txt" --mode random --seed 7 --checks \
        --load-ma 0 --tstop-ns 20000 --window 19600 20000 --work "$build/model" > "$log" 2>&1 \
        || { cat "$log" >&2; fail_to_run "the random-decision run failed"; }
    grep -E '^check_cases' "$log" | sed "s/^/model random /"
    failures=$((failures + $(figure check_failures "$log")))
fi

simulate "$build/calibration_test.log" calibration_test.vvp
failures=$((failures + $(figure calibration_failures "$build/calibration_test.log")))

simulate "$build/park_test.log" park_test.vvp
failures=$((failures + $(figure park_failures "$build/park_test.log")))

simulate "$build/reset_test.log" reset_test.vvp
failures=$((failures + $(figure reset_failures "$build/reset_test.log")))
unknown=$(figure unknown_outputs "$build/reset_test.log")

# ------------------------------------------------------------------------------
# Timing of the synthesised netlist
# ------------------------------------------------------------------------------
# Slow Liberty nearest the slow corner's 1.71 V, with the 5% derate in the script.
if [ -z "${defines[*]}" ]; then
    command -v sta >/dev/null || fail_to_run "sta is not on PATH"
    netlist=$root/build/rtl/dcm_controller.synth.v
    liberty=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v76.lib
    [ -f "$netlist" ] || fail_to_run "$netlist is missing (make synth)"
    [ -f "$liberty" ] || fail_to_run "$liberty is missing"
    LIBERTY=$liberty NETLIST=$netlist SDC=$root/rtl/dcm_controller.sdc \
        sta -no_init -exit "$root/rtl/dcm_controller_sta.tcl" > "$build/sta_slow.log" 2>&1 \
        || fail_to_run "OpenSTA failed, see $build/sta_slow.log"
    if grep -qE '^(Error|Warning)' "$build/sta_slow.log"; then
        grep -E '^(Error|Warning)' "$build/sta_slow.log" >&2
        fail_to_run "OpenSTA did not read the design cleanly"
    fi
    setup=$(sed -n 's/^setup_slack_ns = \(-\{0,1\}[0-9.]*\)$/\1/p' "$build/sta_slow.log")
    hold=$(sed -n 's/^hold_slack_ns = \(-\{0,1\}[0-9.]*\)$/\1/p' "$build/sta_slow.log")
    [ -n "$setup" ] && [ -n "$hold" ] || fail_to_run "OpenSTA printed no slack"
fi

echo "failures = $failures"
echo "unknown_outputs = $unknown"
if [ -z "${defines[*]}" ]; then
    echo "loop_failures = $loop_failures"
    echo "setup_slack_slow_ns = $setup"
    echo "hold_slack_slow_ns = $hold"
fi
