#!/usr/bin/env bash
# harcap sequencer bench and reset test
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic}
rtl="rtl/harcap_seq.sv rtl/harcap_clock_gate.sv"
mkdir -p "$out"
command -v iverilog > /dev/null || { echo "logic: iverilog not found" >&2; exit 1; }

# run one simulation and pass on its figure, which must be printed exactly once
simulate() {
    local name=$1 figure=$2
    shift 2
    echo "logic: building $name"
    iverilog -g2012 -Wall -Wno-timescale -o "$out/$name.vvp" "$@" $rtl
    echo "logic: running $name"
    if ! vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1; then
        cat "$out/$name.log" >&2
        echo "logic: $name failed" >&2
        exit 1
    fi
    grep -v "^$figure = " "$out/$name.log" || true
    local lines
    lines=$(grep -c "^$figure = [0-9][0-9]*$" "$out/$name.log" || true)
    if [ "$lines" != 1 ]; then
        echo "logic: $name printed $figure $lines times" >&2
        exit 1
    fi
    grep "^$figure = " "$out/$name.log"
}

simulate harcap_seq_tb failures tb/logic/harcap_seq_tb.sv tb/logic/harcap_analog_model.sv
simulate harcap_seq_reset_tb unknown_outputs tb/logic/harcap_seq_reset_tb.sv
