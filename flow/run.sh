#!/usr/bin/env bash
# Trim search flow run
set -euo pipefail
cd "$(dirname "$0")/.."
project=$PWD

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
# Yosys's abc can hang under a long TMPDIR, so keep it short.
export TMPDIR=/tmp

work=$project/build/flow
design=$work/reports/sky130hd/trim_search/base
logs=$work/logs/sky130hd/trim_search/base
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$project/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2)

# Check the sources and the tools
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no ORFS in $FLOW_HOME" >&2; exit 1; }
for tool in yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is missing" >&2; exit 1; }
done

# Start from an empty run folder
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/flow.log"
mkdir -p "$work"
cd "$work"

# Run the stock flow to the final GDS
echo "flow: running ORFS on 2 cores, log in $work/flow.log" >&2
start=$SECONDS
if ! "${orfs[@]}" > flow.log 2>&1; then
    tail -n 20 flow.log >&2
    echo "flow: ORFS failed" >&2
    exit 1
fi

# Time each corner on the routed block
echo "flow: timing each corner" >&2
if ! "${orfs[@]}" run RUN_SCRIPT="$project/flow/corner_slack.tcl" \
        RUN_LOG_NAME_STEM=corner_slack >> flow.log 2>&1; then
    tail -n 20 flow.log >&2
    echo "flow: corner timing failed" >&2
    exit 1
fi
echo "flow: done in $((SECONDS - start)) s" >&2

# Print the figures
python3 "$project/flow/figures.py" \
    --drc-report "$design/5_route_drc.rpt" \
    --route-metrics "$logs/5_2_route.json" \
    --slack-report "$design/corner_slack.rpt"
