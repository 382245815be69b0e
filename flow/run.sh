#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
reports=$work/reports/ihp-sg13g2/sequencer/base

rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

# SYNTHESIS TO FINAL REPORT
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
  > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; echo "flow failed, log in $work/flow.log"; exit 1; }

# DRC
# The platform's deck as the flow's drc target runs it, without the global
# density rules, which are judged on the filled chip and not on a macro.
klayout -b -rd in_gds="$work/results/ihp-sg13g2/sequencer/base/6_final.gds" \
  -rd report_file="$reports/6_drc.lyrdb" -rd densityRules=false \
  -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" > "$work/drc.log" 2>&1 \
  || { tail -30 "$work/drc.log"; echo "DRC failed, log in $work/drc.log"; exit 1; }

echo "flow wall time $(( $(date +%s) - start )) s" | tee -a "$work/flow.log"
