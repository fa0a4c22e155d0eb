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
mkdir -p "$work/sta" "$work/power"

# A parallel parent make (make -j2 in CI) hands its jobserver down, and the
# stock flow's targets then race (no rule for 2_1_floorplan.sdc), so the
# flow runs as a make of its own.
unset MAKEFLAGS MFLAGS MAKELEVEL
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
       FLOW_SDF=$work/power/$corner.sdf \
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
# Gate-level simulation in the model loop
# ------------------------------------------------------------------------------
# The routed netlist stands in for the RTL sequencer of the real-number model,
# with the typical delays of the flow, so the activity carries its glitches.
# Icarus stops reading an SDF at OpenSTA's COND entries and its empty typical
# voltage, so it gets a copy with the unconditional delays only.
sim=$work/power
sed -e '/^ *(COND /{N;d}' \
    -e 's/^\( *(\(VOLTAGE\|TEMPERATURE\) \)\([-0-9.]*\)::\([-0-9.]*\))/\1\3:\3:\4)/' \
    "$sim/typ.sdf" > "$sim/typ_plain.sdf"

if ! iverilog -g2012 -gspecify -ginterconnect -s tb_gincr_power -o "$sim/tb_gincr_power.vvp" \
     -DSDF="\"$sim/typ_plain.sdf\"" -DVCD="\"$sim/gincr_seq.vcd\"" \
     "$root/flow/tb_gincr_power.sv" "$root/model/gincr_model.sv" \
     "$work/results/$design/6_final.v" "$platform/verilog/sg13g2_stdcell.v" \
     > "$sim/compile.log" 2>&1; then
  cat "$sim/compile.log" >&2
  echo "flow: the gate-level testbench did not compile" >&2
  exit 1
fi
if ! (cd "$sim" && vvp -n tb_gincr_power.vvp > sim.log 2>&1) ||
   grep -q "ERROR" "$sim/sim.log" || ! grep -q "^conversions = " "$sim/sim.log"; then
  grep -m 20 "ERROR" "$sim/sim.log" >&2 || tail -n 20 "$sim/sim.log" >&2
  echo "flow: the gate-level simulation failed" >&2
  exit 1
fi

if ! FLOW_LIBERTY=${liberty[typ]} FLOW_RESULTS=$work/results/$design \
     FLOW_SDC=$root/flow/constraint.sdc FLOW_REPORT=$work/sta/power.rpt \
     FLOW_VCD=$sim/gincr_seq.vcd FLOW_SCOPE=tb_gincr_power/dut/seq \
     openroad -no_init -no_splash -exit -threads "$cores" "$root/flow/power.tcl" \
     > "$work/sta/power.log" 2>&1 ||
   grep -q "^\(Error\|\[ERROR\)" "$work/sta/power.log"; then
  tail -n 20 "$work/sta/power.log" >&2
  echo "flow: power from the simulated activity failed" >&2
  exit 1
fi

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
echo "flow: power_uw is the typical report_power with the activity of a gate-level"
echo "flow: simulation of the routed netlist, annotated with the flow's typical SDF"
echo "flow: (glitches included), over $(sed -n 's/^conversions = //p' "$sim/sim.log") model conversions at"
echo "flow: N = 64 and 256 (sine of 0.4 V peak and DC levels). power_propagated_uw"
echo "flow: takes 0.5 transitions a period at cmp, propagated without glitches."
python3 "$root/flow/figures.py" "$work/reports/$design" "$work/logs/$design" "$work/sta"
