#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    OpenROAD flow of the trim search logic
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

# ---- Tools ------------------------------------------------------------------
for tool in make yosys openroad klayout; do
    if ! command -v "$tool" >/dev/null; then
        echo "flow: $tool is missing" >&2
        exit 1
    fi
done
for place in "${FLOW_HOME:-}/Makefile" "${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib"; do
    if [ ! -e "$place" ]; then
        echo "flow: $place is missing (FLOW_HOME and PDK_ROOT must be set)" >&2
        exit 1
    fi
done

# ---- Run --------------------------------------------------------------------
# Every run starts empty, so no report of an earlier run can be read as this one's.
# The flow runs inside build/flow because some steps write into the current folder.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# One thread unless FLOW_CORES asks for more, because the flow runs beside the simulations.
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${FLOW_CORES:-1}" \
    finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "flow: ORFS failed, log in $work/flow.log" >&2
    exit 1
}
