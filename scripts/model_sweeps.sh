#!/usr/bin/env bash
# Model THD sweeps and calibration record
set -uo pipefail

cd "$(dirname "$0")/.."
root=$(pwd)
work=$root/build/model_sweeps
jobs=${JOBS:-3}
runner=$root/model/run_model.sh
# Finer steps above 75%, where the pulses near the carrier peaks start to drop
depths="0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.75 0.8 0.85 0.88 0.9 0.92 0.95 0.98 1.0"
frequencies="100 200 500 1000 2000 3000 5000 7000 10000"
supplies="1.08 1.2 1.32"
figures="thd_pct gain_db efficiency_pct load_power_mw input_power_mw run_seconds"

if [ "$jobs" -gt 3 ]; then
    jobs=3
fi
case "${1:-}" in
    sweeps|calibration) task=$1 ;;
    *) echo "usage: scripts/model_sweeps.sh sweeps|calibration" >&2; exit 2 ;;
esac

rm -rf "$work"
mkdir -p "$work/runs"
# Name the source tree and write the configuration that takes the parameters only
source scripts/parameter_config.sh
commit=$(source_name)
write_parameter_config "$work/model_parameters.toml" scripts/model_sweeps.sh

# Take the parameters at the typical corner and one supply
take_parameters() {
    local vdd=$1
    local out=$work/parameters_$vdd
    echo "taking the parameters at tt, $vdd V"
    signoff sim "$work/model_parameters.toml" model_parameters --corner tt --at "vdd=$vdd" \
        --out "$out" > "$out.log" 2>&1
    local file
    file=$(find "$out" -name model.params 2>/dev/null | head -n 1)
    if [ -n "$file" ]; then
        cp "$file" "$work/parameters_$vdd.params"
    else
        echo "  no parameters at $vdd V, see $out.log"
    fi
}

# Describe a parameter set as comment lines
describe_parameters() {
    local vdd=$1
    local file=$work/parameters_$vdd.params
    if [ -r "$file" ]; then
        echo "# parameter set at $vdd V: benches/model.sh at tt, source $commit"
        grep -v '^#' "$file" | sed 's/^/#   /'
    else
        echo "# parameter set at $vdd V: missing, the block runs failed (build/model_sweeps/parameters_$vdd.log)"
    fi
}

# Run the model at one point and write its row
run_point() {
    local name=$1 depth=$2 frequency=$3 vdd=$4
    local log=$work/runs/$name.log
    local row=$work/runs/$name.row
    local parameters=$work/parameters_$vdd.params
    local values="" status="ok" message=""
    if [ ! -r "$parameters" ]; then
        status="failed"
        message="no parameters at $vdd V"
    elif [ ! -r "$runner" ]; then
        status="failed"
        message="model/run_model.sh is missing"
    elif ! bash "$runner" "$parameters" "depth=$depth" "frequency_hz=$frequency" > "$log" 2>&1; then
        status="failed"
        message="run_model.sh exited non-zero: $(tail -n 1 "$log")"
    fi
    for figure in $figures; do
        local value=""
        if [ -r "$log" ]; then
            value=$(sed -n "s/^$figure = \([-+0-9.eE]*\)\$/\1/p" "$log" | head -n 1)
        fi
        if [ -z "$value" ] && [ "$status" = ok ]; then
            status="failed"
            message="no $figure in the model's output"
        fi
        values="$values,$value"
    done
    message=${message//,/;}
    message=${message//\"/\'}
    echo "$depth,$frequency,$vdd$values,$status,\"$message\"" > "$row"
}

# Run the points of one sweep, up to three at once, and write its table
sweep() {
    local table=$1 title=$2
    shift 2
    local points=("$@")
    local index=0
    for point in "${points[@]}"; do
        read -r depth frequency vdd <<< "$point"
        while [ "$(jobs -r | wc -l)" -ge "$jobs" ]; do
            wait -n
        done
        echo "running the model at depth $depth, $frequency Hz, $vdd V"
        run_point "$table-$index" "$depth" "$frequency" "$vdd" &
        index=$((index + 1))
    done
    wait
    local csv=$root/doc/$table.csv
    {
        echo "# $title, written by scripts/model_sweeps.sh"
        echo "# run started $started UTC"
        for vdd in $(printf '%s\n' "${points[@]}" | awk '{print $3}' | sort -u); do
            describe_parameters "$vdd"
        done
        echo "depth,frequency_hz,vdd_v,${figures// /,},status,message"
        for ((row = 0; row < index; row++)); do
            cat "$work/runs/$table-$row.row"
        done
    } > "$csv"
    echo "wrote doc/$table.csv: $(grep -c ',ok,' "$csv") of $index points ran"
}

started=$(date -u +%Y-%m-%dT%H:%M:%S)

if [ "$task" = calibration ]; then
    take_parameters 1.2
    parameters=$work/parameters_1.2.params
    log=$work/runs/calibration.log
    [ -r "$runner" ] || { echo "model/run_model.sh is missing, so no calibration record was made" >&2; exit 1; }
    [ -r "$parameters" ] || { echo "no parameters at 1.2 V, see $work/parameters_1.2.log" >&2; exit 1; }
    echo "running the model in calibration at full scale"
    if ! bash "$runner" "$parameters" mode=calibration depth=1.0 > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        echo "the calibration run failed, see $log" >&2
        exit 1
    fi
    {
        echo "# Model calibration at full scale, 2 kHz, written by scripts/model_sweeps.sh"
        echo "# run started $started UTC"
        describe_parameters 1.2
        echo "figure,value"
        sed -n 's/^\([a-z_0-9]*\) = \([-+0-9.eE]*\)$/\1,\2/p' "$log"
    } > "$root/doc/model_calibration.csv"
    echo "wrote doc/model_calibration.csv"
    exit 0
fi

for vdd in $supplies; do
    take_parameters "$vdd" &
done
wait

points=()
for depth in $depths; do
    points+=("$depth 2000 1.2")
done
sweep model_sweep_depth "Model THD against modulation depth at 2 kHz and 1.2 V, parameters at tt" "${points[@]}"

points=()
for depth in $depths; do
    points+=("$depth 2000 1.08")
done
sweep model_sweep_depth_1v08 "Model THD against modulation depth at 2 kHz and 1.08 V, parameters at tt and 1.08 V" "${points[@]}"

points=()
for depth in $depths; do
    points+=("$depth 2000 1.32")
done
sweep model_sweep_depth_1v32 "Model THD against modulation depth at 2 kHz and 1.32 V, parameters at tt and 1.32 V" "${points[@]}"

points=()
for frequency in $frequencies; do
    points+=("0.7 $frequency 1.2")
done
sweep model_sweep_frequency "Model THD against signal frequency at 70% depth and 1.2 V, parameters at tt" "${points[@]}"

points=()
for vdd in $supplies; do
    points+=("0.7 2000 $vdd")
done
sweep model_sweep_supply "Model THD against supply at 2 kHz and 70% depth, parameters at tt and each supply" "${points[@]}"
