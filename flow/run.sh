#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow/sar_ctrl"
mkdir -p "$work"

# abc hangs with an unset TERM and a long TMPDIR
if [ -z "${TERM:-}" ] || [ "$TERM" = dumb ]; then export TERM=xterm; fi
export TMPDIR=/tmp

# settings of a calling make stay out of the flow
unset MAKEFLAGS MFLAGS MAKELEVEL

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

cd "$work"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-3}" "${@:-finish}"
