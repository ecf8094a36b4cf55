#!/usr/bin/env bash
# Real-number model at one corner
set -euo pipefail

decks="carrier comparator_trip comparator ota loop_network bridge"
parameters_only=0
if [ "${1:-}" = "--parameters-only" ]; then
    parameters_only=1
fi
figures="thd_pct gain_db efficiency_pct"

fail() {
    echo "model: $*" >&2
    exit 1
}

# Check the run settings
for name in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER; do
    [ -n "${!name:-}" ] || fail "$name is not set; run this bench through signoff"
done
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
    [ -r "$file" ] || fail "cannot read $file"
done
root=$(pwd)
mkdir -p "$SIGNOFF_DIR"
run=$(cd "$SIGNOFF_DIR" && pwd)
header=$(realpath "$SIGNOFF_HEADER")
netlist=$(realpath "$SIGNOFF_NETLIST")

# Run each block deck at this corner, with no trip points left from an earlier run
rm -f "$run/comparator_trips.inc"
logs=()
for deck in $decks; do
    source=$root/benches/model/$deck.sp
    target=$run/model_$deck.sp
    log=$run/model_$deck.log
    [ -r "$source" ] || fail "no deck $source"
    rm -f "$target" "$log"
    {
        head -n 1 "$source"
        echo ".include $header"
        echo ".include $netlist"
        tail -n +2 "$source"
    } > "$target"
    echo "running $deck at $SIGNOFF_CORNER" >&2
    if ! (cd "$run" && ngspice -b "$target" > "$log" 2>&1); then
        tail -n 20 "$log" >&2
        fail "ngspice stopped on $deck, see $log"
    fi

    # ngspice exits 0 after failed measures and missing vectors, so read its log too
    if grep -n -i -E 'error|failed!|checkvalid|timestep too small|aborted' "$log" >&2; then
        fail "ngspice reported the errors above on $deck, see $log"
    fi
    logs+=("$log")

    # The delay deck measures from the trip points, so hand them on as sources
    if [ "$deck" = comparator_trip ]; then
        {
            echo "* Comparator trip points at $SIGNOFF_CORNER, written by benches/model.sh from $(basename "$log")"
            for trip in up down; do
                value=$(sed -n -E "s/^trip_${trip}_v = (\S+)\s*$/\1/p" "$log")
                [ "$(printf '%s\n' "$value" | grep -c -E '^[+-]?[0-9.]+([eE][+-]?[0-9]+)?$')" = 1 ] \
                    || fail "the trip deck gave no single number for trip_${trip}_v, see $log"
                echo "vtrip_$trip trip_${trip}_in 0 $value"
            done
        } > "$run/comparator_trips.inc"
    fi
done

# Collect and check the parameters
tclsh "$root/scripts/model_parameters.tcl" "$run/model.params" "${logs[@]}" \
    || fail "the block runs gave no complete parameter set"

# Run the model on them
if [ "$parameters_only" = 1 ]; then
    exit 0
fi
runner=$root/model/run_model.sh
[ -r "$runner" ] || fail "model/run_model.sh is missing, so the model was not run; the parameters are in $run/model.params"
# Depth, signal frequency and the start of the measured period are the model's own settings
# (70%, 2 kHz and 0.25 ms unless a row sets depth, frequency_hz or start_s); the supply is in
# the parameters
settings=()
for setting in depth frequency_hz start_s; do
    variable=SIGNOFF_${setting^^}
    if [ -n "${!variable:-}" ]; then
        settings+=("$setting=${!variable}")
    fi
done
if ! bash "$runner" "$run/model.params" "${settings[@]}" > "$run/model_run.log" 2>&1; then
    tail -n 20 "$run/model_run.log" >&2
    fail "model/run_model.sh failed, see $run/model_run.log"
fi
for figure in $figures; do
    lines=$(grep -c -E "^$figure = " "$run/model_run.log" || true)
    [ "$lines" = 1 ] || fail "the model printed $lines lines of $figure, see $run/model_run.log"
    grep -E "^$figure = " "$run/model_run.log"
done
