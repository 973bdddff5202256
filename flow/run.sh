#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh: the controller from RTL to GDS with ORFS
# ----------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"

# abc can hang under a long TMPDIR with TERM unset, as under CI
export TMPDIR=/tmp

mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    NUM_CORES="${NUM_CORES:-2}" finish
