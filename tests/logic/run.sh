#!/bin/bash
# Calibration logic tests
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
build="$root/build/tests/logic"
mkdir -p "$build"
cd "$root"

status=0
for test in calibration_controller_tb reset_test; do
    echo "== $test"

    # Compile with the controller
    iverilog -g2012 -o "$build/$test.vvp" rtl/calibration_controller.sv "tests/logic/$test.sv"

    # Run and keep the verdict
    if vvp -n "$build/$test.vvp" | tee "$build/$test.log"; then
        :
    else
        status=1
    fi
    if ! grep -Eq '^[0-9]+ passed, 0 failed$' "$build/$test.log"; then
        status=1
    fi
done

if [ "$status" -ne 0 ]; then
    echo "logic tests FAILED"
else
    echo "logic tests passed"
fi
exit "$status"
