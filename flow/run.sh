#!/usr/bin/env bash
# =============================================================================
# run.sh        Sequencer through the stock OpenROAD flow, then sign-off STA
# =============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
work=$root/build/flow
results=$work/results/sky130hd/sequencer/base
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

# stock flow
flow() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" "$@"
}
cd "$work"
if ! flow finish > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "logic flow: the OpenROAD flow failed, see build/flow/flow.log" >&2
    exit 1
fi
for file in 6_final.odb 6_final.spef; do
    test -s "$results/$file" || { echo "logic flow: no $file" >&2; exit 1; }
done

# each corner alone, with the flow's own views
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    lib=$(flow -s "print-$variable" | sed -n "s/^$variable: //p")
    test -r "$lib" || { echo "logic flow: no $variable ('$lib')" >&2; exit 1; }
    if ! CORNER=$corner LIBERTY=$lib RESULTS=$results REPORTS=$work/timing \
            SDC=$root/flow/constraint.sdc \
            openroad -no_init -no_splash -exit "$root/flow/report.tcl" \
            > "timing_$corner.log" 2>&1; then
        tail -n 20 "timing_$corner.log" >&2
        echo "logic flow: timing at $corner failed" >&2
        exit 1
    fi
done

# figures
if ! WORK=$work RESULTS=$results LOGS=$work/logs/sky130hd/sequencer/base \
        REPORTS=$work/reports/sky130hd/sequencer/base \
        openroad -no_init -no_splash -exit "$root/flow/figures.tcl" > figures.log 2>&1; then
    tail -n 20 figures.log >&2
    echo "logic flow: the figures could not be read" >&2
    exit 1
fi
grep -E '^[a-z0-9_]+ = ' figures.log
echo "flow wall time: $(( $(date +%s) - start )) s" >&2
