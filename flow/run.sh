#!/usr/bin/env bash
# flow/run.sh: tl_top through the stock OpenROAD-flow-scripts of this machine ($FLOW_HOME,
# platform ihp-sg13g2): synthesis (Yosys, read_slang), floorplan, placement, clock tree,
# global and detailed routing, final report. Configuration: flow/config.mk and flow/tl_top.sdc.
# Everything the flow writes goes under build/flow (WORK_HOME): results/, logs/, reports/,
# objects/ ... /ihp-sg13g2/tl_top/base. Nothing is written into $FLOW_HOME.
#
# Usage: flow/run.sh [make targets]   (default: finish)
#
# Not run here: the flow's `make lvs` target, which fails as installed on this machine (the
# platform's config.mk leaves KLAYOUT_LVS_FILE unset); don't call it. Nor `make drc` (KLayout):
# the violations figure of benches/flow.py is detailed routing's own DRC report.
set -euo pipefail

ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
: "${FLOW_HOME:?FLOW_HOME is not set (the OpenROAD-flow-scripts flow folder)}"
WORK="${TL_FLOW_WORK:-$ROOT/build/flow}"
mkdir -p "$WORK"

targets=("$@")
[ ${#targets[@]} -eq 0 ] && targets=(finish)

export TL_ROOT="$ROOT"
# OpenMP's waiting threads sleep rather than spin: the flow's 8 threads (config.mk, NUM_CORES)
# run beside the CI's other jobs, where a spinning thread takes a core from them. Measured side by
# side (two `signoff sim signoff/trimlevel.toml flow` runs at once, working trees of 1e5e85c, a
# load of 10 to 18 on the eight cores): flow_cpu_s 1748.8 with PASSIVE against 2431.3 without
# (global placement 27 s of CPU against 493 s), 841 s of wall against 942 s, every printed
# figure the same (slacks, cells, areas, violations).
export OMP_WAIT_POLICY=PASSIVE
exec make --no-print-directory -C "$FLOW_HOME" \
  DESIGN_CONFIG="$ROOT/flow/config.mk" \
  WORK_HOME="$WORK" \
  "${targets[@]}"
