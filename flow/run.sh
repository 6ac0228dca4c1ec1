#!/bin/sh
# rq_seq through the kit's stock OpenROAD flow, in a work folder outside the sources
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
export RQ_ROOT="$root" PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
make -C "${FLOW_HOME:-/opt/orfs/flow}" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  finish > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; exit 1; }
