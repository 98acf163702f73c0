#!/usr/bin/env bash
# ----------------------------------------------------------------------
# run.sh  stock ORFS asap7 flow on luazi_ctrl
# ----------------------------------------------------------------------
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
work=$(mkdir -p "${1:-build/flow}" && cd "${1:-build/flow}" && pwd)

: "${FLOW_HOME:?FLOW_HOME is not set}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "run.sh: no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }

# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=/tmp

cd "$work"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-1}" \
    finish
