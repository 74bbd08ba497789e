#!/usr/bin/env bash
# usage: flow/run.sh [ORFS targets], default: the whole flow into build/flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${WAIRA_FLOW_WORK:-$root/build/flow}
mkdir -p "$work"

# two threads, set from runs on one and two (Logic flow note, Cost)
export WAIRA_ROOT=$root
export NUM_CORES=${WAIRA_FLOW_CORES:-2}

make --no-print-directory -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "${@:-finish}"
