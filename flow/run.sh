#!/usr/bin/env bash
# Sequencer place and route
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/bocrx_seq/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
cores=${NUM_CORES:-2}
started=$(date +%s)

# Run the stock flow from a clean work folder
# Yosys's abc can hang under a long TMPDIR, so the flow gets /tmp.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
echo "flow: bocrx_seq on sky130hd, $cores cores, log in build/flow/flow.log"
if ! TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="$cores" OR_SEED=7 > flow.log 2>&1; then
  tail -40 flow.log
  echo "flow: the stock flow failed"
  exit 1
fi
for file in 6_final.odb 6_final.v 6_final.spef; do
  [ -s "$results/$file" ] || { echo "flow: $file is missing"; exit 1; }
done

# Check rules and antennas on the final design
FLOW_ODB=$results/6_final.odb FLOW_DRC_REPORT=$work/final_drc.rpt FLOW_ANTENNA_REPORT=$work/final_antenna.rpt \
  openroad -no_init -no_splash -threads "$cores" -exit "$root/flow/final_checks.tcl" > checks.log 2>&1 ||
  { tail -20 checks.log; echo "flow: the final checks failed"; exit 1; }

# Time each corner alone, with its own Liberty
for corner in slow:ss_n40C_1v60 fast:ff_n40C_1v95; do
  FLOW_LIBERTY=$liberty/sky130_fd_sc_hd__${corner#*:}.lib FLOW_NETLIST=$results/6_final.v \
    FLOW_SPEF=$results/6_final.spef FLOW_SDC=$root/flow/constraint.sdc \
    sta -no_init -no_splash -exit "$root/flow/corner_timing.tcl" > "timing_${corner%%:*}.log" 2>&1 ||
    { tail -20 "timing_${corner%%:*}.log"; echo "flow: timing at ${corner%%:*} failed"; exit 1; }
done

# Print the figures
python3 "$root/scripts/flow_figures.py" --drc final_drc.rpt --antenna checks.log \
  --slow timing_slow.log --fast timing_fast.log
echo "flow: wall time $(( $(date +%s) - started )) s"
