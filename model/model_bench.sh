#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# model_bench.sh  --  block runs, model parameters, model's 10 mA band
# ------------------------------------------------------------------------------
set -euo pipefail

for name in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD; do
    if [ -z "${!name:-}" ]; then
        echo "model_bench: $name is not set" >&2
        exit 1
    fi
done
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
    [ -f "$file" ] || { echo "model_bench: $file does not exist" >&2; exit 1; }
done

# The bench capacitor's device count follows benches/fixture.sp unless the
# run sets its own (the agreement runs of model/agreement/ use their own).
bench_devices=${SIGNOFF_BENCH_DEVICES:-$(sed -n 's/^xcload .* m=\([0-9][0-9]*\)$/\1/p' benches/fixture.sp)}
bench_devices=${bench_devices%.0}
[[ "$bench_devices" =~ ^[0-9]+$ ]] || { echo "model_bench: no device count of the bench capacitor" >&2; exit 1; }

runs=$SIGNOFF_DIR/blocks
params=$SIGNOFF_DIR/model_params.txt
rm -rf "$runs"
mkdir -p "$runs"

# The same ngspice set-up as the sign-off's own deck runs
cat > "$runs/.spiceinit" <<'EOF'
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
EOF

# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

fail() {
    echo "model_bench: $*" >&2
    wait || true
    exit 1
}

prepare() {
    local block=$1 source=model/blocks/$1.sp
    [ -f "$source" ] || fail "$source is missing"
    sed -e "s|^\.include header\.spice\$|.include $SIGNOFF_HEADER|" \
        -e "s|^\.include cells\.spice\$|.include $SIGNOFF_NETLIST|" \
        -e "s|^\.param bench_devices=.*|.param bench_devices=$bench_devices|" \
        "$source" > "$runs/$block.sp"
    grep -qxF ".include $SIGNOFF_HEADER" "$runs/$block.sp" || fail "$source does not include header.spice"
    grep -qxF ".include $SIGNOFF_NETLIST" "$runs/$block.sp" || fail "$source does not include cells.spice"
}

# At most three ngspice runs at once, since the cores are shared
throttle() {
    while [ "$(jobs -rp | wc -l)" -ge 3 ]; do
        wait -n || true
    done
}

start() {
    local block=$1
    throttle
    ( cd "$runs" && HOME="$runs" ngspice -b "$block.sp" > "$block.log" 2>&1
      echo $? > "$block.status" ) &
    pids[$block]=$!
}

# Exit status, then the log: ngspice exits 0 after most errors in .control
check() {
    local block=$1
    wait "${pids[$block]}" || true
    [ "$(cat "$runs/$block.status" 2>/dev/null)" = 0 ] || fail "ngspice failed on $block (see $runs/$block.log)"
    if grep -qiE "error|aborted|too small|interrupted|failed" "$runs/$block.log"; then
        grep -iE "error|aborted|too small|interrupted|failed" "$runs/$block.log" | head -5 >&2
        fail "ngspice reported a failure in $block (see $runs/$block.log)"
    fi
}

declare -A pids
for block in comparator_trip phase cout comparator_decide comparator_sample clamp; do
    prepare "$block"
done

start comparator_trip
start phase
start cout
check comparator_trip

# The timing runs are centred on the code-16 trip point
trip=$(python3 model/extract_params.py trip "$runs" --vdd "$SIGNOFF_VDD" | sed -n 's/^trip_mv = //p') || true
[ -n "$trip" ] || fail "no trip point from the comparator_trip run"
for block in comparator_decide comparator_sample; do
    sed -i "s|^\.param trip=.*|.param trip=${trip}m|" "$runs/$block.sp"
done

start comparator_decide
start comparator_sample
start clamp
for block in phase cout comparator_decide comparator_sample clamp; do
    check "$block"
done

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

python3 model/extract_params.py params "$runs" --corner "$SIGNOFF_CORNER" --vdd "$SIGNOFF_VDD" \
    --out "$params" || fail "extract_params.py failed"

# ------------------------------------------------------------------------------
# Model at 10 mA
# ------------------------------------------------------------------------------

[ -f model/run_model.py ] || fail "model/run_model.py is missing"
mkdir -p "$SIGNOFF_DIR/model"
status=0
# the regulate bench's load steps, clock, enable and 10 mA window
python3 model/run_model.py --params "$params" --profile regulate \
    --work "$SIGNOFF_DIR/model" > "$SIGNOFF_DIR/model/run_model.log" 2>&1 || status=$?
[ "$status" = 0 ] || { tail -20 "$SIGNOFF_DIR/model/run_model.log" >&2; fail "run_model.py exited with $status"; }
grep -E '^[A-Za-z0-9_]+ = [^ ]+$' "$SIGNOFF_DIR/model/run_model.log" || true
grep -qE '^ripple_10ma_mv = [-+0-9.eE]+$' "$SIGNOFF_DIR/model/run_model.log" \
    || fail "run_model.py printed no ripple_10ma_mv"
