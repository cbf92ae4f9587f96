#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    trim_sar through the stock OpenROAD flow
# ----------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)"
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"

# Yosys's abc can hang on a long TMPDIR where TERM is unset or dumb
export TMPDIR=/tmp

export PROJECT_ROOT="$root"
export WORK_HOME="$work"
export NUM_CORES=2
export OR_SEED=7

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" finish
