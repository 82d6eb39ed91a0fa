#!/usr/bin/env bash
# runs the stock OpenROAD flow on the controller; results, logs and reports go under the given folder
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:?usage: flow/run.sh WORK_FOLDER}" && cd "$1" && pwd)

: "${FLOW_HOME:?FLOW_HOME is not set}"
command -v openroad >/dev/null || { echo "openroad is not on the PATH" >&2; exit 1; }
command -v yosys >/dev/null || { echo "yosys is not on the PATH" >&2; exit 1; }

export ORCIF_ROOT=$root
export WORK_HOME=$work
export TMPDIR=/tmp
export NUM_CORES=2

cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish
