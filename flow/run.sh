#!/usr/bin/env bash
# Builds the wake-up sequencer with the kit's stock OpenROAD flow in WORK_HOME (outside the project's tree).
set -euo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
work="${1:-${WORK_HOME:-}}"
[ -n "$work" ] || { echo "run.sh: give the work folder (argument or WORK_HOME)" >&2; exit 2; }
mkdir -p "$work"
work="$(cd "$work" && pwd)"
case "$work/" in
  "$(cd "$here/.." && pwd)"/*) echo "run.sh: $work is inside the project's tree" >&2; exit 2 ;;
esac
: "${FLOW_HOME:=/opt/orfs/flow}"
# yosys-abc hangs where TERM is unset or dumb (CI) and TMPDIR is long.
export TMPDIR=/tmp
# Two threads: the machine's cores are shared.
exec make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
  FLOW_HOME="$FLOW_HOME" NUM_CORES=2 finish
