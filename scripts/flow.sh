#!/usr/bin/env bash
# ==============================================================================
# flow.sh : column logic through ORFS, with routed slack and violations
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"

work=${SIGNOFF_DIR:-build/flow/run}
mkdir -p "$work"
work=$(cd "$work" && pwd)

config=$root/flow/sequencer/config.mk
flow=(make --no-print-directory -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2)

# Fresh run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Synthesis to a routed, filled design
start=$SECONDS
(cd "$work" && "${flow[@]}" finish) > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    echo "flow.sh: the flow failed, see $work/flow.log" >&2
    exit 1
}
echo "flow.sh: synthesis to fill in $((SECONDS - start)) s" >&2

# Routed timing, one corner at a time
for corner in slow fast; do
    (cd "$work" && "${flow[@]}" run FLOW_CORNER=$corner \
        RUN_SCRIPT="$root/flow/sequencer/timing.tcl" \
        RUN_LOG_NAME_STEM=timing_$corner) > "$work/timing_$corner.log" 2>&1 || {
        tail -n 30 "$work/timing_$corner.log" >&2
        echo "flow.sh: timing at $corner failed, see $work/timing_$corner.log" >&2
        exit 1
    }
done

# Figures
reports=$work/reports/ihp-sg13g2/column_logic/base
python3 "$root/scripts/flow_figures.py" \
    --drc "$reports/5_route_drc.rpt" \
    "$reports/timing_slow.rpt" "$reports/timing_fast.rpt"
