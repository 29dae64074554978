#!/usr/bin/env bash
# The sequencer through the kit's stock OpenROAD flow, run from the project's root.
set -euo pipefail
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must hold sky130A}"
root=$(pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
design=ishex_seq

# a run starts clean, so no step is taken from an older one
mkdir -p "$run"
cd "$run"
rm -rf logs objects reports results gates flow.log

# the flow
if ! make --no-print-directory -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" ISHEX_ROOT="$root" \
        WORK_HOME="$run" NUM_CORES=2 finish > flow.log 2>&1; then
    tail -40 flow.log
    echo "the flow failed (log: $run/flow.log)"
    exit 1
fi

# figures from its reports, and the drivers of the control ports
python3 -m ishex.flow "$run" "$kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" --design "$design"

# seq benches on the synthesised and the routed netlist
# every flip-flop model switches 1 ps after its clock or reset. The bench reads the reset values
# 1 ns after rst_n falls, and the reset passes two flip-flops on its way, so a 1 ns unit delay
# would fail it.
mkdir -p gates
results=$run/results/sky130hd/$design/base
for netlist in 1_2_yosys 6_final; do
    prefix=gate
    [ "$netlist" = 6_final ] && prefix=final_gate
    for bench in seq_tb seq_reset_tb; do
        iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY='#0.001' -o "gates/$netlist.$bench.vvp" \
            "$kit/verilog/primitives.v" "$kit/verilog/sky130_fd_sc_hd.v" \
            "$results/$netlist.v" "$root/benches/$bench.sv"
        vvp -n "gates/$netlist.$bench.vvp" > "gates/$netlist.$bench.log"
    done

    # a bench that stops before its summary line has failed
    failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "gates/$netlist.seq_tb.log")
    unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "gates/$netlist.seq_reset_tb.log")
    if [ -z "$failures" ] || [ -z "$unknown" ]; then
        echo "a seq bench on $netlist.v printed no summary"
        exit 1
    fi
    grep '^FAIL' "gates/$netlist.seq_tb.log" | head -10 || true
    echo "${prefix}_failures = $failures"
    echo "${prefix}_unknown_outputs = $unknown"
done
