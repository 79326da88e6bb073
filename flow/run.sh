#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
: "${FLOW_HOME:?names the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?names the folder that holds sky130A}"

# the flow's folders live in the work folder, never in FLOW_HOME
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# abc can hang where TERM is unset or TMPDIR is long
export TMPDIR=/tmp TERM=${TERM:-dumb}
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" "${@:-finish}"
