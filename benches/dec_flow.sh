#!/usr/bin/env bash
# ---------------------------------------------------------------------------------------------------------
# benches/dec_flow.sh: decimator through the stock OpenROAD flow
# ---------------------------------------------------------------------------------------------------------
set -euo pipefail

ROOT=$(pwd)
RUN=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null || { echo "dec_flow: $tool is not installed" >&2; exit 1; }
done

# ---- corners and clock ----
# The kit's libraries nearest 1.62 and 1.98 V. At -40 C both are the extremes: dfxtp_1 clk to Q is 8 %
# slower at ss 1.60 V than at 100 C, and 3.5 % faster at ff 1.95 V.
LIBS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
SLOW_LIB=$LIBS/sky130_fd_sc_hd__ss_n40C_1v60.lib
FAST_LIB=$LIBS/sky130_fd_sc_hd__ff_n40C_1v95.lib
PERIOD_NS=30517.578       # 1 / 32.768 kHz
DERATE=0.05

mkdir -p "$RUN/flow"
cd "$RUN/flow"

# ---- constraints ----
cat > argic_dec.sdc <<SDC
current_design argic_dec
create_clock -name clk -period $PERIOD_NS [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_input_delay  [expr {0.2 * $PERIOD_NS}] -clock clk [get_ports {bs win_sel[*]}]
set_output_delay [expr {0.2 * $PERIOD_NS}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_false_path -from [get_ports rst_n]
set_timing_derate -early [expr {1.0 - $DERATE}]
set_timing_derate -late  [expr {1.0 + $DERATE}]
SDC

# ---- flow settings ----
cat > config.mk <<MK
export DESIGN_NAME        = argic_dec
export DESIGN_NICKNAME    = argic_dec
export PLATFORM           = sky130hd
export VERILOG_FILES      = $ROOT/rtl/argic_dec.sv
export SDC_FILE           = $RUN/flow/argic_dec.sdc
export SYNTH_HDL_FRONTEND = slang
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.6
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $SLOW_LIB
export FAST_LIB_FILES     = $FAST_LIB
export HOLD_SLACK_MARGIN  = 0.1
export NUM_CORES          = 2
MK

# ---- stock flow, synthesis to final ----
# The flow must not join an outer make's job server: under `make test` (make -j2) the inherited MAKEFLAGS
# raced the floorplan steps ("No rule to make target ... 2_1_floorplan.sdc").
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES
SECONDS=0
if ! make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$RUN/flow/config.mk" \
        WORK_HOME="$RUN/flow" finish > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "dec_flow: the stock flow failed (flow.log)" >&2
    exit 1
fi
echo "flow_minutes = $(awk -v s=$SECONDS 'BEGIN { printf "%.1f", s / 60 }')"

RESULTS=$RUN/flow/results/sky130hd/argic_dec/base
LOGS=$RUN/flow/logs/sky130hd/argic_dec/base

# ---- sign-off timing, both corners, routed and extracted ----
cat > sta.tcl <<TCL
define_corners slow fast
read_liberty -corner slow $SLOW_LIB
read_liberty -corner fast $FAST_LIB
read_db $RESULTS/6_final.odb
read_sdc $RUN/flow/argic_dec.sdc
set_propagated_clock [all_clocks]
read_spef $RESULTS/6_final.spef
sta::set_recovery_removal_checks_enabled 1
check_setup -verbose
foreach corner {slow fast} {
    puts "corner \$corner setup_ns [worst_slack -max -corner \$corner]"
    puts "corner \$corner hold_ns [worst_slack -min -corner \$corner]"
    report_checks -path_delay max -corner \$corner -format full_clock_expanded
    report_checks -path_delay min -corner \$corner -format full_clock_expanded
}
report_check_types -max_slew -max_capacitance -violators
TCL
if ! openroad -no_init -exit sta.tcl > sta.log 2>&1; then
    tail -n 20 sta.log >&2
    echo "dec_flow: timing failed (sta.log)" >&2
    exit 1
fi
grep '^corner ' sta.log

# ---- figures ----
# Worst of both corners. A slack that is missing, not a number, or a period or more (no timed path) fails
# the bench.
worst() {
    awk -v key="$1" -v period="$PERIOD_NS" '$1 == "corner" && $3 == key {
            if ($4 !~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/ || $4 + 0 >= period + 0) bad = 1
            else if (n == 0 || $4 + 0 < w) w = $4 + 0
            n++
        }
        END { if (bad || n != 2) exit 1; printf "%.3f\n", w }' sta.log
}
setup=$(worst setup_ns) || { echo "dec_flow: no finite setup slack at both corners" >&2; exit 1; }
hold=$(worst hold_ns) || { echo "dec_flow: no finite hold slack at both corners" >&2; exit 1; }

# Detailed-route violations from the router's own metrics.
violations=$(python3 -c '
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]))
' "$LOGS/5_2_route.json") || { echo "dec_flow: no route violation count in 5_2_route.json" >&2; exit 1; }

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
