#!/usr/bin/env bash
# Stock OpenROAD-flow-scripts run of the calibration logic to a routed, filled block
set -euo pipefail

if [ $# -lt 1 ]; then
  echo "usage: flow/run.sh WORK_FOLDER [make variables]" >&2
  exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
flow_home=$(realpath "$FLOW_HOME")
work=$(realpath -m "$1")
shift

case "$work/" in
  "$flow_home"/*) echo "flow/run.sh: the work folder must lie outside $flow_home" >&2; exit 2 ;;
  "$root"/build/*) ;;
  "$root"/*) echo "flow/run.sh: inside the repository, the work folder must lie under build/" >&2; exit 2 ;;
esac

# start clean, so that no stage is taken from an earlier run
for part in logs objects reports results; do
  rm -rf "${work:?}/$part/ihp-sg13g2/segloc_cal"
done
mkdir -p "$work"

# ORFS writes scratch files into the folder that it runs in, so it runs in the work folder.
cd "$work"
make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" WORK_HOME="$work" \
  DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="${NUM_CORES:-2}" "$@" finish
