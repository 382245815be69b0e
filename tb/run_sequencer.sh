#!/usr/bin/env bash
set -euo pipefail
root=$(pwd)
out=${SIGNOFF_DIR:-$root/build/sequencer_tb}
mkdir -p "$out"

# The bench checks sequencing, not residues, so the model reads the nominal
# parameters kept beside it for tests, not a corner's block runs.
params=$root/model/nominal_params.txt

# COMPILE
iverilog -g2012 -o "$out/sequencer_reset.vvp" tb/sequencer_reset_tb.sv rtl/sequencer.sv
iverilog -g2012 -o "$out/sequencer_bench.vvp" model/metmdac_model.sv rtl/sequencer.sv tb/sequencer_tb.sv

# RUN
vvp -n "$out/sequencer_reset.vvp" > "$out/sequencer_reset.log" 2>&1 \
  || { cat "$out/sequencer_reset.log"; echo "reset test failed to run"; exit 1; }
vvp -n "$out/sequencer_bench.vvp" +metmdac_params="$params" > "$out/sequencer_bench.log" 2>&1 \
  || { cat "$out/sequencer_bench.log"; echo "sequencer bench failed to run"; exit 1; }

# FIGURES
figure() {
  local values
  values=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2")
  if [ "$(printf '%s' "$values" | grep -c .)" != 1 ]; then
    echo "no single $1 line in $2" >&2
    return 1
  fi
  echo "$values"
}
unknown_outputs=$(figure unknown_outputs "$out/sequencer_reset.log")
failures=$(figure failures "$out/sequencer_bench.log")

grep -h '^unknown \|^FAIL ' "$out/sequencer_reset.log" "$out/sequencer_bench.log" || true
echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
