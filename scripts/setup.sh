#!/usr/bin/env bash
# Tayreceiverdriver set-up
set -euo pipefail

# Install the Debian packages that the build and tests call
missing=()
command -v make >/dev/null || missing+=(make)
command -v tclsh >/dev/null || missing+=(tcl)
command -v patch >/dev/null || missing+=(patch)
if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: installing ${missing[*]}"
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

# Check the simulators, the kit and signoff, which come with the machine
status=0
for tool in ngspice xschem iverilog verilator yosys magic openroad signoff; do
    if ! command -v "$tool" >/dev/null; then
        echo "setup: missing tool $tool"
        status=1
    fi
done
if [ ! -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ]; then
    echo "setup: missing kit ihp-sg13g2 under ${PDK_ROOT:-/opt/pdk}"
    status=1
fi
[ $status -eq 0 ] && echo "setup: tools and kit found"
exit $status
