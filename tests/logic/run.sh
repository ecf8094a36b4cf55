#!/bin/bash
# Calibration logic tests
set -uo pipefail

# The bench around the driver model runs from tests/model_tests.tcl, as built and patched
status=0
for test in calibration_controller_tb reset_test; do
    bash "$(dirname "$0")/simulate.sh" "$test" || status=1
done

if [ "$status" -ne 0 ]; then
    echo "logic tests FAILED"
else
    echo "logic tests passed"
fi
exit "$status"
