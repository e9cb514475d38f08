#!/usr/bin/env bash
# ---------------------------------------------------------------------------------------------------------
# benches/dec_reset.sh: decimator reset test in Icarus
# ---------------------------------------------------------------------------------------------------------
set -euo pipefail

RUN=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "dec_reset: $tool is not installed" >&2; exit 1; }
done

iverilog -g2012 -Wall -o "$RUN/dec_reset.vvp" benches/dec_reset_tb.sv rtl/argic_dec.sv
vvp -n "$RUN/dec_reset.vvp" > "$RUN/dec_reset.log"
cat "$RUN/dec_reset.log"

# A run that stopped short of its figure is a failed run.
grep -Eq '^unknown_outputs = [0-9]+$' "$RUN/dec_reset.log" || { echo "dec_reset: no figure printed" >&2; exit 1; }
