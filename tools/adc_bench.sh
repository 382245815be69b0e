#!/bin/sh
set -eu

out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
params=$out/metmdac_params.txt
codes=$out/adc_codes.txt

# STAGE PARAMETERS
# The block runs at the corner are not in the tree yet, so the nominal file stands in and the log says so.
# Once they are, they write this file from $SIGNOFF_NETLIST and the bench lists the stage's cells.
cp model/nominal_params.txt "$params"
echo "note: nominal stage parameters, not block runs at ${SIGNOFF_CORNER:-no corner}"

# CONVERTER
iverilog -g2012 -o "$out/adc.vvp" model/metmdac_model.sv rtl/sequencer.sv model/adc_model.sv tb/adc_tb.sv
rm -f "$codes"
vvp -n "$out/adc.vvp" +metmdac_params="$params" +codes="$codes" > "$out/adc_sim.log" 2>&1 || {
    tail -20 "$out/adc_sim.log"
    exit 1
}

# SNDR
python3 tools/sndr.py "$codes"
