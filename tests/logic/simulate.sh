#!/bin/bash
# Compile and run one logic test in Icarus
# With --figures the script exits 0 once the test has run to its summary, so that a
# failing test is read from its printed figures; without it, any failure exits 1.
set -euo pipefail

figures=0
if [ "${1:-}" = "--figures" ]; then
    figures=1
    shift
fi
test=$1
root=$(cd "$(dirname "$0")/../.." && pwd)
build="${SIGNOFF_DIR:-$root/build/tests/logic}"
mkdir -p "$build"
cd "$root"

# Add the driver model to the benches that run the controller around it
sources=(rtl/calibration_controller.sv)
case "$test" in
    calibration_model_tb) sources=(model/driver_model.sv "${sources[@]}") ;;
esac

echo "== $test"
iverilog -g2012 -s "$test" -o "$build/$test.vvp" "${sources[@]}" "tests/logic/$test.sv"
status=0
if [ "$figures" -eq 1 ]; then plusargs=""; else plusargs="+strict"; fi
vvp -n "$build/$test.vvp" $plusargs | tee "$build/$test.log" || status=$?

# Judge the summary line
if [ "$figures" -eq 1 ]; then
    grep -Eq '^[0-9]+ passed, [0-9]+ failed$' "$build/$test.log"
else
    [ "$status" -eq 0 ] && grep -Eq '^[0-9]+ passed, 0 failed$' "$build/$test.log"
fi
