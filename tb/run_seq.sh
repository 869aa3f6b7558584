#!/usr/bin/env bash
# Sequencer benches
set -euo pipefail

params=${1:?usage: tb/run_seq.sh PARAMS_FILE}
[ -r "$params" ] || { echo "cannot read the model's parameters: $params" >&2; exit 1; }
params=$(realpath "$params")
out=$(realpath -m "${SIGNOFF_DIR:-build/seq}")
cd "$(dirname "$0")/.."
mkdir -p "$out"

# Clock settings of the bench: 0 is the bench clock, 1 to 5 the oscillator
settings="0 1 2 3 4 5"

# Compile the benches
echo "compiling the sequencer benches into $out" >&2
for setting in $settings; do
  iverilog -g2012 -P bocrx_seq_tb.SETTING="$setting" -s bocrx_seq_tb -o "$out/bocrx_seq_tb_$setting.vvp" \
    tb/bocrx_seq_tb.sv rtl/bocrx_seq.sv model/bocrx_model.sv
done
iverilog -g2012 -o "$out/bocrx_seq_reset_tb.vvp" tb/bocrx_seq_reset_tb.sv rtl/bocrx_seq.sv

# Run them one at a time
run() {
  local name=$1 log=$2
  shift 2
  echo "running $name" >&2
  if ! vvp -n "$out/$name.vvp" "$@" > "$out/$log.log" 2>&1; then
    tail -20 "$out/$log.log" >&2
    echo "$name did not run to its end" >&2
    exit 1
  fi
}
for setting in $settings; do
  run "bocrx_seq_tb_$setting" "bocrx_seq_tb_$setting" "+params=$params"
done
run bocrx_seq_reset_tb bocrx_seq_reset_tb

# Add up the settings, each state on a line of its own
summary=$out/bocrx_seq_tb.log
total_failures=0
total_checks=0
state_failures=(0 0)
state_checks=(0 0)
: > "$summary"
for setting in $settings; do
  log=$out/bocrx_seq_tb_$setting.log
  grep -E '^FAIL ' "$log" || true
  failures=$(python3 scripts/seq_figures.py "$log" failures checks 2>/dev/null)
  checks=$(python3 scripts/seq_figures.py "$log" checks checks 2>/dev/null)
  failures=${failures#failures = }
  checks=${checks#checks = }
  state=$(( setting == 0 ? 0 : 1 ))
  echo "setting $setting, $(grep -m1 '^clock: ' "$log" || echo 'clock: not reported'): $checks checks, $failures failed" | tee -a "$summary" >&2
  total_failures=$(( total_failures + failures ))
  total_checks=$(( total_checks + checks ))
  state_failures[$state]=$(( state_failures[state] + failures ))
  state_checks[$state]=$(( state_checks[state] + checks ))
done
for state in 0 1; do
  echo "clk_sel $state: ${state_checks[$state]} checks, ${state_failures[$state]} failed" | tee -a "$summary" >&2
done
echo "failures = $total_failures" >> "$summary"
echo "checks = $total_checks" >> "$summary"

# Report the figures
grep -E '^(case |clk_sel )' "$out/bocrx_seq_reset_tb.log" | head -20 >&2 || true
python3 scripts/seq_figures.py "$summary" failures checks
python3 scripts/seq_figures.py "$out/bocrx_seq_reset_tb.log" unknown_outputs instants
