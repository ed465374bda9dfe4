#!/usr/bin/env bash
# usage: flow/run.sh [RUN]   (work in build/flow/RUN, default build/flow/run)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
name=${1:-run}
case "$name" in
  ""|*/*|.|..) echo "flow: the run name must be a plain folder name, not '$name'" >&2; exit 2 ;;
esac
work=$root/build/flow/$name

# tools
: "${FLOW_HOME:?flow: FLOW_HOME is not set}"
: "${PDK_ROOT:?flow: PDK_ROOT is not set}"
for tool in yosys openroad make; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH" >&2; exit 2; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no Makefile in FLOW_HOME ($FLOW_HOME)" >&2; exit 2; }

# every run starts empty, so that make reuses nothing from an earlier one
rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  RESULTS_DIR="$work/results" \
  LOG_DIR="$work/logs" \
  REPORTS_DIR="$work/reports" \
  OBJECTS_DIR="$work/objects" \
  NUM_CORES="${NUM_CORES:-4}" \
  finish
