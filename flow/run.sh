#!/usr/bin/env bash
# Controller through the stock flow
set -euo pipefail

if [[ $# -ne 1 ]]; then
  echo "usage: flow/run.sh WORK_DIR" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)
cores=${FLOW_CORES:-3}

# Check the kit and the tools
for name in FLOW_HOME PDK_ROOT; do
  if [[ -z ${!name:-} ]]; then
    echo "flow: $name is not set" >&2
    exit 1
  fi
done
if [[ ! -f $FLOW_HOME/Makefile ]]; then
  echo "flow: FLOW_HOME=$FLOW_HOME holds no Makefile" >&2
  exit 1
fi
for tool in openroad yosys klayout; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done
case $work/ in
  "$root"/build/*) ;;
  "$root"/*) echo "flow: $work lies in the source tree outside build/" >&2; exit 1 ;;
  /opt/*) echo "flow: $work lies under /opt" >&2; exit 1 ;;
esac

# Start from an empty work folder, so that no stage of an older run is reused
rm -rf "$work"/{home,logs,objects,reports,results}

# Run every stage from synthesis to the final report. The work folder is the
# current directory and HOME too, because OpenRCX leaves a file in the one and
# KLayout and Yosys keep state in the other.
# Yosys's abc hangs when TMPDIR is long, so it is set to /tmp.
echo "flow: stock flow in $FLOW_HOME, work folder $work, $cores threads"
start=$(date +%s)
status=0
(
  cd "$work"
  mkdir -p home
  HOME="$work/home" TMPDIR=/tmp make --file="$FLOW_HOME/Makefile" \
    FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    COSAL_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES="$cores" \
    OPENROAD_EXE="$(command -v openroad)" \
    YOSYS_EXE="$(command -v yosys)" \
    KLAYOUT_CMD="$(command -v klayout)" \
    finish 2>&1 | tee "$work/flow.log" | grep --line-buffered -E '^Running [a-z_]+\.tcl, stage' |
    sed -u "s/^/flow: /"
) || status=$?
elapsed=$(( $(date +%s) - start ))

# Report the run time and any failure
echo "flow: run time $elapsed s"
if [[ $status -ne 0 ]]; then
  echo "flow: make failed, last lines of $work/flow.log:" >&2
  tail -n 30 "$work/flow.log" >&2
  exit 1
fi
results=$work/results/sky130hd/cosal_ctrl/base
for file in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
  if [[ ! -s $results/$file ]]; then
    echo "flow: the flow wrote no $results/$file" >&2
    exit 1
  fi
done
echo "flow: routed design in $results"
