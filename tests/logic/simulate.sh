#!/bin/bash
# Compile and run one logic test in Icarus
set -euo pipefail

test=$1
root=$(cd "$(dirname "$0")/../.." && pwd)
build="${SIGNOFF_DIR:-$root/build/tests/logic}"
mkdir -p "$build"
cd "$root"

echo "== $test"
iverilog -g2012 -o "$build/$test.vvp" rtl/calibration_controller.sv "tests/logic/$test.sv"
vvp -n "$build/$test.vvp" | tee "$build/$test.log"
grep -Eq '^[0-9]+ passed, 0 failed$' "$build/$test.log"
