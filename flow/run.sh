#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

WORK=build/flow
LOG=$WORK/flow.log
STAGES="synth floorplan place cts route finish"

[ -d "${FLOW_HOME:-/nonexistent}" ] || { echo "flow: FLOW_HOME does not name the OpenROAD flow" >&2; exit 1; }
rm -rf "$WORK"
mkdir -p "$WORK"
python3 -c 'import sys; sys.path.insert(0, "."); from hoysel.flow_reports import source_digest; print(source_digest("."))' \
  > "$WORK/sources.sha256"

# STAGES
# The flow's make runs without the calling make's flags, because a -j handed down from make test
# stopped it silently after the first floorplan step.
# The flow's own output goes to the log, and its tail is shown when a stage fails.
run_stages() {
  for stage in $STAGES; do
    echo "flow: $stage"
    if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$PWD/$WORK" \
         NUM_CORES=2 "$stage" >> "$LOG" 2>&1; then
      tail -n 40 "$LOG" >&3
      echo "flow: $stage failed, the whole output is in $LOG" >&3
      return 1
    fi
  done
}

exec 3>&2
TIMEFORMAT='%R %U %S'
{ time run_stages 2>&3; } 2> "$WORK/time.txt"

read -r wall user system < "$WORK/time.txt"
awk -v wall="$wall" -v user="$user" -v kernel="$system" 'BEGIN {
  printf "flow_wall_min = %.2f\nflow_cpu_min = %.2f\n", wall / 60, (user + kernel) / 60 }' | tee "$WORK/time.txt"
