#!/usr/bin/env bash
# harcap sequencer through the stock flow
set -euo pipefail

root=$(pwd)
work=$root/build/flow
design=$work/results/sky130hd/harcap_seq/base
logs=$work/logs/sky130hd/harcap_seq/base
libraries=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib

# check the tools
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in yosys openroad python3; do
    command -v $tool > /dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done

rm -rf "$work"
mkdir -p "$work/signoff"
start=$(date +%s)

# run the stock flow to the final report
echo "flow: stock flow in build/flow"
if ! make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" HARCAP_ROOT="$root" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the stock flow failed, see build/flow/flow.log" >&2
    exit 1
fi
echo "flow: stock flow done after $(( $(date +%s) - start )) s"

# check that the committed transistor netlist of the sequencer comes from this routing,
# or write it there when make seq-spice asks
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
python3 "$root/scripts/seq_spice.py" "$design/6_final.v" --def "$design/6_final.def" \
    --spice "$cells/spice/sky130_fd_sc_hd.spice" --lef "$cells/lef/sky130_fd_sc_hd.lef" \
    --out "$work/harcap_seq_cells.spice" --cells "$work/harcap_seq_cells.toml"
for file in harcap_seq_cells.spice harcap_seq_cells.toml; do
    if [ "${FLOW_WRITE_NETLIST:-0}" = 1 ]; then
        echo "flow: writing tb/$file"
        cp "$work/$file" "$root/tb/$file"
    elif ! cmp -s "$work/$file" "$root/tb/$file"; then
        echo "flow: tb/$file differs from the routed netlist; run make seq-spice" >&2
        exit 1
    fi
done

# Time the slow and fast libraries at both ends of the temperature range, and take
# the power asleep, one library at a time. The slow library is slowest when cold.
report() {
    echo "flow: $1 at $2"
    if ! HARCAP_ROOT="$root" DESIGN_DIR="$design" REPORT_DIR="$work/signoff" TASK=$1 \
            LIBRARY="$libraries/sky130_fd_sc_hd__$2.lib" \
            openroad -no_init -exit "$root/flow/report.tcl" > "$work/signoff/$1_$2.out" 2>&1; then
        tail -n 20 "$work/signoff/$1_$2.out" >&2
        echo "flow: the $1 run at $2 failed" >&2
        exit 1
    fi
}
report timing ss_100C_1v60
report timing ss_n40C_1v60
report timing ff_n40C_1v95
report timing ff_100C_1v95
report power ff_100C_1v95
report power tt_025C_1v80

# print the figures
python3 "$root/scripts/flow_figures.py" --route "$logs/5_2_route.json" \
    --timing "$work"/signoff/timing_sky130_fd_sc_hd__{ss_100C_1v60,ss_n40C_1v60,ff_n40C_1v95,ff_100C_1v95}.rpt \
    --power "$work"/signoff/power_sky130_fd_sc_hd__{ff_100C_1v95,tt_025C_1v80}.rpt
echo "flow: done after $(( $(date +%s) - start )) s"
