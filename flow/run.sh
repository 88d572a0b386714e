#!/usr/bin/env bash
set -euo pipefail

: "${FLOW_HOME:?must point at OpenROAD-flow-scripts}"

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/sinc3_decimator/base

export TMPDIR=/tmp
# a caller's make flags (-j, -k) would race the flow's stages
unset MAKEFLAGS MFLAGS MAKELEVEL
export NUM_CORES=2

rm -rf "$work"
mkdir -p "$work"
cd "$work"

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    echo "error: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# final checks at each corner, with the derate of the constraints
export FINAL_ODB=$results/6_final.odb
export FINAL_SPEF=$results/6_final.spef
export SDC=$root/flow/constraint.sdc
export SLOW_LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
if ! openroad -exit -no_init "$root/flow/final_checks.tcl" > final_checks.log 2>&1; then
    tail -n 30 final_checks.log >&2
    echo "error: the final checks failed, see $work/final_checks.log" >&2
    exit 1
fi

python3 - final_checks.log <<'PYTHON'
import re
import sys

text = open(sys.argv[1]).read()


def figure(name):
    found = re.findall(rf"^{name} (\S+) (-?[0-9.]+(?:e[-+]?[0-9]+)?)$", text, re.MULTILINE)
    if not found:
        sys.exit(f"error: no {name} line in {sys.argv[1]}")
    return found


drc = figure("drc_violations")
setup = figure("setup_slack_ns")
hold = figure("hold_slack_ns")
corners = {"slow", "fast"}
if {corner for corner, _ in setup} != corners or {corner for corner, _ in hold} != corners:
    sys.exit(f"error: {sys.argv[1]} lacks a corner")
for name, found in (("setup", setup), ("hold", hold)):
    for corner, value in found:
        print(f"{name} slack at {corner}: {float(value):.3f} ns")
print(f"drc_violations = {int(drc[-1][1])}")
print(f"setup_slack_ns = {min(float(value) for _, value in setup):.3f}")
print(f"hold_slack_ns = {min(float(value) for _, value in hold):.3f}")
PYTHON
