#!/bin/sh
set -eu

if [ $# -lt 1 ]; then
    echo "usage: flow/run.sh RUN_FOLDER [TARGET...]" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"

flow_dir=$(cd "$(dirname "$0")" && pwd)
run_dir=$1
shift
mkdir -p "$run_dir"
cd "$run_dir"

# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long.
export TMPDIR=/tmp
export TERM=xterm

exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME=. FLOW_VARIANT=base "$@"
