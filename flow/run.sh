#!/bin/sh
set -eu

project=$(cd "$(dirname "$0")/.." && pwd)
folder=${1:-${SIGNOFF_DIR:-}}
if [ -z "$folder" ]; then
    echo "usage: flow/run.sh FOLDER (or set SIGNOFF_DIR)" >&2
    exit 2
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run.sh: FLOW_HOME does not hold the OpenROAD flow's Makefile" >&2
    exit 1
fi

mkdir -p "$folder"
work=$(cd "$folder" && pwd)

# Every run starts from synthesis, because the flow tracks neither config.mk nor the SDC
for part in logs objects reports results; do
    rm -rf "$work/$part/sky130hd/cal_fsm"
done

cd "$work"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$project/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" \
    finish vars > "$work/flow.log" 2>&1 || {
        status=$?
        tail -n 20 "$work/flow.log" >&2
        echo "run.sh: the flow failed ($status), see $work/flow.log" >&2
        exit 1
    }
