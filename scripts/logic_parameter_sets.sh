#!/usr/bin/env bash
# Logic bench parameter sets
set -uo pipefail

cd "$(dirname "$0")/.."
root=$(pwd)
work=$root/build/logic_parameter_sets

rm -rf "$work"
mkdir -p "$work"

# Name the source tree and write the configuration that takes the parameters only
source scripts/parameter_config.sh
commit=$(source_name)
write_parameter_config "$work/model_parameters.toml" scripts/logic_parameter_sets.sh

# Take the parameters at the slow and the fast corner
echo "taking the model bench's parameters at slow_hot and fast_hot"
started=$(date -u '+%Y-%m-%d %H:%M UTC')
signoff sim "$work/model_parameters.toml" model_parameters --corner slow_hot,fast_hot -j 2 \
    --out "$work/runs" > "$work/runs.log" 2>&1
echo "  signoff sim exit $?"

# Write each set with its source
status=0
for pair in slow:slow_hot fast:fast_hot; do
    set_name=${pair%%:*}
    corner=${pair#*:}
    file=$(find "$work/runs" -path "*$corner*" -name model.params | head -n 1)
    target=$root/tests/cases/model_$set_name.params
    if [ -z "$file" ]; then
        echo "  no parameters at $corner, see $work/runs.log"
        status=1
        continue
    fi
    {
        echo "# Parameters at $corner, taken by the model bench (benches/model.sh) from the block"
        echo "# decks on the drawn cells' extraction; written by scripts/logic_parameter_sets.sh,"
        echo "# run of $started on $commit"
        grep -v '^#' "$file"
    } > "$target"
    echo "  wrote $target"
done
exit $status
