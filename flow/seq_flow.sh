#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs=$work/orfs
kit_verilog=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
rm -rf "$orfs"
mkdir -p "$orfs"

fail() {
    echo "seq_flow: $1, see $2" >&2
    tail -n 20 "$2" >&2
    exit 1
}

orfs_make() {
    (cd "$orfs" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$orfs" NUM_CORES=2 "$@")
}

flow_variable() {
    local line
    line=$(orfs_make -s "print-$1") || exit 1
    [ -n "${line#"$1": }" ] || { echo "seq_flow: $1 is empty" >&2; exit 1; }
    echo "${line#"$1": }"
}

results=$(flow_variable RESULTS_DIR)
logs=$(flow_variable LOG_DIR)

# stock flow up to the final netlist; the GDS is not needed here
orfs_make "$results/6_final.v" > "$work/flow.log" 2>&1 \
    || fail "the OpenROAD flow failed" "$work/flow.log"

# the transistor benches take the final netlist alone
if [ "${1:-}" = "netlist" ]; then
    cp "$results/6_final.v" "$work/ctrl_final.v"
    exit 0
fi

# Slacks come from an openroad run on 6_final.odb for each library corner
# alone, with the flow's extracted parasitics and the SDC's 5% derate.
for corner in slow fast; do
    liberty=$(flow_variable "${corner^^}_LIB_FILES")
    CORNER_LIBERTY=$liberty RESULTS_DIR=$results CTRL_SDC=$root/flow/ctrl.sdc CORNER_REPORT=$work/$corner \
        openroad -no_init -exit -threads 2 "$root/flow/corner_timing.tcl" > "$work/${corner}_timing.log" 2>&1 \
        || fail "timing at the $corner corner failed" "$work/${corner}_timing.log"
done

# final netlist in the logic testbench
iverilog -g2012 -o "$work/ctrl_final.vvp" "$root/tests/ctrl_tb.sv" "$results/6_final.v" \
    "$kit_verilog/sg13g2_stdcell.v" "$kit_verilog/sg13g2_udp.v" > "$work/iverilog.log" 2>&1 \
    || fail "the final netlist did not compile" "$work/iverilog.log"
status=0
vvp -n "$work/ctrl_final.vvp" > "$work/final_netlist.log" 2>&1 || status=$?

tclsh "$root/flow/figures.tcl" "$logs/5_2_route.json" "$work/slow.rpt" "$work/fast.rpt" "$work/final_netlist.log"

# The testbench stops with $fatal after a failed check, which the figures
# count; any other stop of vvp is a failure of the run.
if [ "$status" -ne 0 ] && ! grep -q "ctrl_tb failed" "$work/final_netlist.log"; then
    fail "vvp stopped with status $status" "$work/final_netlist.log"
fi

# final netlist in the self-checking bench around the model, typical parameters
cp "$root/model/params/tt_1p20V_27C.svh" "$work/vouchram_params.svh"
iverilog -g2012 -I "$work" -o "$work/seq_final.vvp" "$root/bench/seq_tb.sv" "$root/model/vouchram.sv" \
    "$results/6_final.v" "$kit_verilog/sg13g2_stdcell.v" "$kit_verilog/sg13g2_udp.v" > "$work/seq_iverilog.log" 2>&1 \
    || fail "the final netlist did not compile with the model" "$work/seq_iverilog.log"
vvp -n "$work/seq_final.vvp" > "$work/seq_final.log" 2>&1 || fail "the model bench stopped on the final netlist" "$work/seq_final.log"
seq_failures=$(tclsh "$root/scripts/figure.tcl" "$work/seq_final.log" failures)
seq_checks=$(tclsh "$root/scripts/figure.tcl" "$work/seq_final.log" checks)
echo "final_netlist_seq_failures = $seq_failures"
echo "final_netlist_seq_checks = $seq_checks"
