#!/usr/bin/env bash
# =============================================================================
# bench.sh        Sequencer testbench and reset test under Icarus
# =============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/logic
mkdir -p "$out"
rm -f "$out"/*.vvp "$out"/*.log

# compile
iverilog -g2012 -Wall -o "$out/sequencer_tb.vvp" -s sequencer_tb \
    rtl/sequencer.sv logic/sequencer_model.sv logic/sequencer_tb.sv
iverilog -g2012 -Wall -o "$out/reset_tb.vvp" -s reset_tb \
    rtl/sequencer.sv logic/reset_tb.sv

# run
vvp -n "$out/sequencer_tb.vvp" > "$out/sequencer_tb.log"
vvp -n "$out/reset_tb.vvp" > "$out/reset_tb.log"

# A bench that stopped early leaves no closing figure, which must fail.
figure() {
    local log=$1 name=$2
    local line
    line=$(grep -E "^[a-z_]+ = " "$log" | tail -n 1)
    if [[ ! $line =~ ^$name\ =\ [0-9]+$ ]]; then
        echo "logic bench: $log does not end with '$name = N'" >&2
        tail -n 20 "$log" >&2
        exit 1
    fi
}
figure "$out/sequencer_tb.log" failures
figure "$out/reset_tb.log" unknown_outputs

grep -E "^(FAIL|UNKNOWN) " "$out/sequencer_tb.log" "$out/reset_tb.log" | head -n 40 || true
grep -hE "^[a-z_]+ = [0-9]+$" "$out/sequencer_tb.log" "$out/reset_tb.log"
