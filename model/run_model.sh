#!/bin/bash
# Driver model run
set -uo pipefail

fail() {
    echo "run_model: $*" >&2
    exit 1
}

[ $# -ge 1 ] || fail "usage: run_model.sh PARAMS [name=value ...]"
params=$1
shift
[ -r "$params" ] || fail "cannot read parameter file '$params'"
root=$(cd "$(dirname "$0")/.." && pwd)

# Turn the settings into plusargs
plusargs=()
for setting in "$@"; do
    name=${setting%%=*}
    value=${setting#*=}
    [ "$name" != "$setting" ] && [ -n "$value" ] || fail "setting '$setting' is not name=value"
    case "$name" in
        depth|frequency_hz|start_s|stop_s|mode) plusargs+=("+$name=$value") ;;
        *) fail "unknown setting '$name' (depth, frequency_hz, start_s, stop_s, mode)" ;;
    esac
done

# Build once, then only when a source changes; runs at several corners share one build,
# so each waits for the others' make to finish
mkdir -p "$root/build"
flock "$root/build/model.lock" make -s -C "$root" model >&2 || fail "the model did not build"

log=$(mktemp)
trap 'rm -f "$log"' EXIT
start=$(date +%s.%N)
"$root/build/model/model_bench" "+params=$params" "${plusargs[@]}" >"$log" 2>&1
status=$?
end=$(date +%s.%N)

# Pass on the figures and refuse a run that lacks any of them
figures=$(grep -E '^[a-z_]+ = ' "$log")
if [ "$status" -ne 0 ]; then
    grep -v '^- ' "$log" >&2
    fail "the model stopped with status $status"
fi
for name in thd_pct gain_db efficiency_pct load_power_mw input_power_mw; do
    line=$(grep -E "^$name = " <<<"$figures")
    value=${line#*= }
    if ! [[ "$value" =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]]; then
        grep -v '^- ' "$log" >&2
        fail "the model printed no number for $name"
    fi
done
grep '^model: ' "$log" >&2
echo "$figures"
awk -v start="$start" -v end="$end" 'BEGIN { printf "run_seconds = %.3f\n", end - start }'
