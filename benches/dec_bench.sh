#!/usr/bin/env bash
# ---------------------------------------------------------------------------------------------------------
# benches/dec_bench.sh: decimator self-checking bench in Icarus
# ---------------------------------------------------------------------------------------------------------
set -euo pipefail

RUN=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "dec_bench: $tool is not installed" >&2; exit 1; }
done

iverilog -g2012 -Wall -o "$RUN/dec_bench.vvp" benches/dec_bench_tb.sv model/argic_model.sv rtl/argic_dec.sv
vvp -n "$RUN/dec_bench.vvp" > "$RUN/dec_bench.log"
cat "$RUN/dec_bench.log"

# A run that stopped short of its figure is a failed run.
grep -Eq '^failures = [0-9]+$' "$RUN/dec_bench.log" || { echo "dec_bench: no figure printed" >&2; exit 1; }
