#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow directory}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK root}"

# Every output lands under build/flow, and a run always starts clean so that no stage is taken from an older one.
work="$root/build/flow"
rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  FLOW_VARIANT=base \
  NUM_CORES="${FLOW_CORES:-2}" \
  PDK_ROOT="$PDK_ROOT" \
  finish "$@"
