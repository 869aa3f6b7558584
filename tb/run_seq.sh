#!/usr/bin/env bash
# Sequencer benches
set -euo pipefail

params=${1:?usage: tb/run_seq.sh PARAMS_FILE}
[ -r "$params" ] || { echo "cannot read the model's parameters: $params" >&2; exit 1; }
params=$(realpath "$params")
out=$(realpath -m "${SIGNOFF_DIR:-build/seq}")
cd "$(dirname "$0")/.."
mkdir -p "$out"

# Compile both benches
echo "compiling the sequencer benches into $out" >&2
iverilog -g2012 -o "$out/bocrx_seq_tb.vvp" tb/bocrx_seq_tb.sv rtl/bocrx_seq.sv model/bocrx_model.sv
iverilog -g2012 -o "$out/bocrx_seq_reset_tb.vvp" tb/bocrx_seq_reset_tb.sv rtl/bocrx_seq.sv

# Run them
run() {
  local name=$1
  shift
  echo "running $name" >&2
  if ! vvp -n "$out/$name.vvp" "$@" > "$out/$name.log" 2>&1; then
    tail -20 "$out/$name.log" >&2
    echo "$name did not run to its end" >&2
    exit 1
  fi
}
run bocrx_seq_tb "+params=$params"
run bocrx_seq_reset_tb

# Report the failed checks and the figures
grep -E '^FAIL ' "$out/bocrx_seq_tb.log" || true
grep -E '^case ' "$out/bocrx_seq_reset_tb.log" | head -20 >&2 || true
python3 scripts/seq_figures.py "$out/bocrx_seq_tb.log" failures checks
python3 scripts/seq_figures.py "$out/bocrx_seq_reset_tb.log" unknown_outputs instants
