#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd -P)

for tool in make yosys openroad sta python3; do
  command -v "$tool" > /dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done
if [ ! -f "${FLOW_HOME:-}/Makefile" ] || [ ! -d "${PDK_ROOT:-}/sky130A" ]; then
  echo "flow: FLOW_HOME must hold OpenROAD-flow-scripts and PDK_ROOT sky130A" >&2
  exit 1
fi

# signoff's run folder when it runs the bench, build/flow by hand
work=${SIGNOFF_DIR:-$root/build}/flow
stage=sky130hd/sequencer/base
rm -rf "$work"
mkdir -p "$work/sta"

# yosys-abc hangs under a long TMPDIR
export TMPDIR=/tmp

# stock flow up to the routed block and its SPEF, without the GDS
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    "$work/logs/$stage/6_report.log" > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi

# timing corners, then the typical corner for power
for corner in ss_100C_1v60 ss_n40C_1v60 ff_n40C_1v95 tt_025C_1v80; do
  if ! SEQUENCER_CORNER=$corner FLOW_RESULTS="$work/results/$stage" STA_REPORT="$work/sta/$corner.rpt" \
      sta -no_init -no_splash -exit flow/sta.tcl > "$work/sta/$corner.log" 2>&1; then
    tail -n 20 "$work/sta/$corner.log" >&2
    echo "flow: OpenSTA failed at $corner, see $work/sta/$corner.log" >&2
    exit 1
  fi
done

python3 -m mixdac.flow "$work"
