#!/bin/bash
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh WORK" >&2
  exit 2
fi
flow_dir=$(cd "$(dirname "$0")" && pwd)
project_dir=$(dirname "$flow_dir")
mkdir -p "$1"
work=$(cd "$1" && pwd)

# make would keep stages whose inputs it does not track, such as post_cts.tcl
rm -rf "$work"/{logs,objects,reports,results}

# two threads, since the machine is shared
orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES=2)

# the tools print freely, so their output goes to logs and only figures reach stdout
step() {
  local log=$1
  shift
  if ! "$@" > "$work/$log" 2>&1; then
    echo "flow: $* failed, see $work/$log" >&2
    tail -n 20 "$work/$log" >&2
    exit 1
  fi
}

start=$(date +%s)
step flow.log "${orfs[@]}" finish
for corner in slow fast; do
  step "sta_$corner.log" env STA_CORNER="$corner" "${orfs[@]}" run RUN_SCRIPT="$flow_dir/sta.tcl" RUN_LOG_NAME_STEM="7_sta_$corner"
done
wall=$(( $(date +%s) - start ))

cd "$project_dir"
python3 -m phomlesar.flow_post "$work"
echo "wall_time_s = $wall"
