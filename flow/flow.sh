#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# flow.sh  Stock OpenROAD flow and figures of the sequencer
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow folder}"
platform=$FLOW_HOME/platforms/ihp-sg13g2
work=$root/build/flow
design=ihp-sg13g2/gincr_seq/base
cores=${FLOW_CORES:-3}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
# Every run starts clean, so no report of an earlier run can stand in.
rm -rf "$work"
mkdir -p "$work/sta"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
     WORK_HOME="$work" NUM_CORES="$cores" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
fi

# ------------------------------------------------------------------------------
# Timing and power on the final database
# ------------------------------------------------------------------------------
declare -A liberty=(
  [slow]=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
  [typ]=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
)

for corner in slow fast typ; do
  if ! FLOW_LIBERTY=${liberty[$corner]} FLOW_RESULTS=$work/results/$design \
       FLOW_SDC=$root/flow/constraint.sdc FLOW_REPORT=$work/sta/$corner.rpt \
       openroad -no_init -no_splash -exit -threads "$cores" "$root/flow/sta.tcl" \
       > "$work/sta/$corner.log" 2>&1; then
    tail -n 20 "$work/sta/$corner.log"
    echo "flow: timing at the $corner corner failed" >&2
    exit 1
  fi
  if grep -q "^\(Error\|\[ERROR\)" "$work/sta/$corner.log"; then
    grep "^\(Error\|\[ERROR\)" "$work/sta/$corner.log" >&2
    exit 1
  fi
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
python3 "$root/flow/figures.py" "$work/reports/$design" "$work/logs/$design" "$work/sta"
