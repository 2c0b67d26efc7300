#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow, then timing of the final layout at each corner
set -euo pipefail

root=$(pwd)
flow="$root/flow"
work="${SIGNOFF_DIR:-$root/build/flow/run}/orfs"
liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"

# Yosys's abc hangs under a long TMPDIR or a dumb terminal.
export TMPDIR=/tmp
export TERM=xterm

# Yosys keeps a command history and KLayout a settings folder, kept in the work folder
# so that a run never writes the user's home.
export XDG_STATE_HOME="$work/state"
export KLAYOUT_HOME="$work/klayout"

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# flow
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" finish \
    >"$work/make.log" 2>&1; then
  tail -n 40 "$work/make.log" >&2
  echo "flow failed, see $work/make.log" >&2
  exit 1
fi

results="$work/results/sky130hd/olecs_sequencer/base"
logs="$work/logs/sky130hd/olecs_sequencer/base"

# timing, one corner per session
export FLOW_ODB="$results/6_final.odb"
export FLOW_SPEF="$results/6_final.spef"
export FLOW_SDC="$flow/constraint.sdc"
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
  export FLOW_LIBERTY="$liberty/sky130_fd_sc_hd__${corner#*:}.lib"
  if ! openroad -no_init -no_splash -threads 2 -exit "$flow/sta.tcl" \
      >"$work/sta_${corner%%:*}.rpt" 2>&1; then
    tail -n 20 "$work/sta_${corner%%:*}.rpt" >&2
    echo "timing at the ${corner%%:*} corner failed" >&2
    exit 1
  fi
done

# figures
cd "$root"
python3 scripts/flow_figures.py \
  --route "$logs/5_2_route.json" \
  --slow "$work/sta_slow.rpt" \
  --fast "$work/sta_fast.rpt"
