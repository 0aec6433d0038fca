#!/usr/bin/env bash
# =============================================================================
# run.sh                               ctrl through the stock OpenROAD flow
# =============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
if [ "${1:-}" = "--work" ]; then
  work=$(mkdir -p "$2" && cd "$2" && pwd)
  shift 2
fi

# Some of the flow's tools write to the working folder, so the flow runs
# from the work folder.
mkdir -p "$work"
cd "$work"

orfs() {
  make --no-print-directory -f "$flow_home/Makefile" \
    FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 "$@"
}

# named targets only
if [ $# -gt 0 ]; then
  orfs "$@"
  exit
fi

# -----------------------------------------------------------------------------
# Flow to finish
# -----------------------------------------------------------------------------
orfs finish

# -----------------------------------------------------------------------------
# Block DRC
# -----------------------------------------------------------------------------
# The platform's deck runs with its density rules off. The global and 800 um
# window densities are set by the chip's fill, not by this block alone.
results=$work/results/ihp-sg13g2/ctrl/base
reports=$work/reports/ihp-sg13g2/ctrl/base
logs=$work/logs/ihp-sg13g2/ctrl/base
klayout -zz -rd in_gds="$results/6_final.gds" \
  -rd report_file="$reports/6_drc_block.lyrdb" \
  -rd densityRules=false -rd threads=2 \
  -r "$flow_home/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" \
  > "$logs/6_drc_block.log" 2>&1
