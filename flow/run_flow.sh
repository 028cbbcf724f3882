#!/usr/bin/env bash
# Byte logic through OpenROAD-flow-scripts: flow/run_flow.sh WORK_FOLDER [MAKE_TARGET ...]
set -euo pipefail

project=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:?usage: flow/run_flow.sh WORK_FOLDER [MAKE_TARGET ...]}
shift
mkdir -p "$work"
work=$(cd "$work" && pwd)

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"

# Yosys's abc hangs where TERM is unset and TMPDIR is long
export TMPDIR=/tmp
# signoff runs its benches with OMP_NUM_THREADS=1, which nproc honours, so the flow counts the machine's cores
export NUM_CORES=${NUM_CORES:-$(nproc --all)}
export PROJECT_ROOT=$project

make -C "$FLOW_HOME" DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work" \
  LANES="${LANES:-8}" "$@"
