#!/bin/sh
set -eu

out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
params=$out/params.txt
codes=$out/adc_codes.txt

# STAGE PARAMETERS
# From the bench's own block runs at the corner; every later stage reuses them.
python3 tools/model_params.py > "$out/params.log" 2>&1 || {
    tail -5 "$out/params.log"
    exit 1
}

# CONVERTER
iverilog -g2012 -o "$out/adc.vvp" model/metmdac_model.sv rtl/sequencer.sv model/adc_model.sv tb/adc_tb.sv
rm -f "$codes"
vvp -n "$out/adc.vvp" +metmdac_params="$params" +codes="$codes" > "$out/adc_sim.log" 2>&1 || {
    tail -20 "$out/adc_sim.log"
    exit 1
}

# SNDR
python3 tools/sndr.py "$codes"
