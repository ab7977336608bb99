#!/bin/sh
# self-checking bench of the real-number model in Icarus; prints failures = N
folder=${SIGNOFF_DIR:-build/logic}
mkdir -p "$folder"

iverilog -g2012 -s lamwell_model_tb -o "$folder/logic.vvp" \
    rtl/lamwell_cal.sv model/lamwell_model.sv tests/lamwell_model_tb.sv || exit 1

vvp -n "$folder/logic.vvp" > "$folder/logic.log"
status=$?
cat "$folder/logic.log"

# a run that stopped before its count never passes
[ "$status" -eq 0 ] && grep -q '^failures = [0-9]' "$folder/logic.log"
