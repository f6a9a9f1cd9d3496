#!/usr/bin/env bash
# Trim register place and route
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
work=${FLOW_WORK_HOME:-$root/build/flow}

# run the stock flow with every output under build/flow
mkdir -p "$work"
cd "$work"
exec make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="${FLOW_CORES:-2}" \
  "${@:-finish}"
