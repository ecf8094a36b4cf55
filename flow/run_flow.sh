#!/usr/bin/env bash
# Calibration controller flow and sign-off figures
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/ihp-sg13g2
work=$root/build/flow
export FLOW_RESULTS=$work/results/ihp-sg13g2/calibration_controller/base
export FLOW_FIGURES=$work/figures
export FLOW_KIT_DRC=$work/kit_drc
export FLOW_SDC=$root/flow/constraint.sdc

# Keep Yosys's abc from hanging on a long TMPDIR
export TMPDIR=/tmp

fail() {
  echo "flow: $1" >&2
  exit 1
}

# Start from an empty work area
rm -rf "$work"
mkdir -p "$FLOW_FIGURES" "$FLOW_KIT_DRC"
start=$SECONDS

# Run the stock flow from RTL to GDS
echo "flow: synthesis, placement, clock tree and routing"
make -C "$work" -f "$flow_home/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$flow_home" \
  WORK_HOME="$work" NUM_CORES=2 > "$work/make.log" 2>&1 ||
  fail "the flow stopped, see build/flow/make.log"
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [[ -s $FLOW_RESULTS/$file ]] || fail "the flow left no $file"
done
echo "flow: routed in $((SECONDS - start)) s"

# Run the kit's DRC and antenna decks
# Global density rules are left out because they apply to the whole die,
# where the chip's own fill (with Activ and GatPoly fill) meets them.
echo "flow: kit DRC"
(cd "$FLOW_KIT_DRC" &&
  python3 "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" \
    --path="$FLOW_RESULTS/6_final.gds" --topcell=calibration_controller \
    --run_dir=. --mp=2 --no_density --antenna > run.log 2>&1) || true
grep -q "Total DRC Run time" "$FLOW_KIT_DRC/run.log" ||
  fail "the kit DRC did not finish, see build/flow/kit_drc/run.log"

# Check the routed layout
echo "flow: layout checks"
openroad -exit -no_init -threads 2 "$root/flow/check_layout.tcl" \
  > "$FLOW_FIGURES/layout.log" 2>&1 ||
  fail "the layout checks stopped, see build/flow/figures/layout.log"
layout=$(awk '/^layout total = / {print $4}' "$FLOW_FIGURES/layout.log")
[[ -n $layout ]] || fail "the layout checks printed no count"
grep '^layout ' "$FLOW_FIGURES/layout.log" | sed 's/^layout /flow: /; s/ = /: /'

# Time the block at each Liberty corner alone
declare -A setup hold
violations=$layout
for corner in slow fast; do
  echo "flow: timing at the $corner corner"
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  FLOW_CORNER=$corner FLOW_LIBERTY=$liberty \
    openroad -exit -no_init -threads 2 "$root/flow/check_corner.tcl" \
    > "$FLOW_FIGURES/$corner.log" 2>&1 ||
    fail "timing at the $corner corner stopped, see build/flow/figures/$corner.log"
  setup[$corner]=$(awk '/^corner setup_slack = / {print $4}' "$FLOW_FIGURES/$corner.log")
  hold[$corner]=$(awk '/^corner hold_slack = / {print $4}' "$FLOW_FIGURES/$corner.log")
  electrical=$(awk '/^corner violations = / {print $4}' "$FLOW_FIGURES/$corner.log")
  [[ -n ${setup[$corner]} && -n ${hold[$corner]} && -n $electrical ]] ||
    fail "timing at the $corner corner printed no slack"
  echo "flow: $corner corner limit and constraint faults: $electrical"
  violations=$((violations + electrical))
done
echo "flow: done in $((SECONDS - start)) s"

# Print the figures
echo "violations = $violations"
for corner in slow fast; do
  echo "setup_slack_${corner}_ns = ${setup[$corner]}"
  echo "hold_slack_${corner}_ns = ${hold[$corner]}"
done
