#!/bin/bash
# Usage: flow/run.sh [ORFS target]. Results go to build/flow.
set -euo pipefail
cd "$(dirname "$0")/.."
export GAVIT_ROOT=$PWD
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export NUM_CORES=${NUM_CORES:-2}
# Yosys's abc writes its temporary files there
export TMPDIR=/tmp
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$GAVIT_ROOT/flow/config.mk" \
  WORK_HOME="$GAVIT_ROOT/build/flow" "$@"
