#!/bin/sh
# Runs the stock OpenROAD flow on ustro_logic; results, logs and reports under build/flow
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  USTRO_ROOT="$root" WORK_HOME="${FLOW_WORK:-$root/build/flow}" "$@"
