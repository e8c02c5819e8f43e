#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

work="$PWD/build/flow"
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=1 finish \
    > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; echo "flow: failed, see $work/flow.log" >&2; exit 1; }
