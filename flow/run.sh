#!/bin/sh
# Stock flow for the sequencer: flow/run.sh RUN_FOLDER, with RUN_FOLDER/loads.sdc written beforehand
set -eu

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh RUN_FOLDER" >&2
    exit 2
fi
run=$(realpath "$1")
flow=$(dirname "$(realpath "$0")")
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

if [ ! -s "$run/loads.sdc" ]; then
    echo "flow/run.sh: $run/loads.sdc is missing" >&2
    exit 1
fi
export CULVET_FLOW_LOADS="$run/loads.sdc"

make -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$run/work" > "$run/flow.log" 2>&1 || {
    tail -n 30 "$run/flow.log" >&2
    echo "flow/run.sh: the flow failed, see $run/flow.log" >&2
    exit 1
}
