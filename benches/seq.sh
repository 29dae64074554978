#!/usr/bin/env bash
# Sequencer benches in Icarus: the self-checking bench and the reset test.
set -euo pipefail
root=$(pwd)
work=${SIGNOFF_DIR:-$(mktemp -d)}
cd "$work"

iverilog -g2012 -Wall -o seq_tb.vvp "$root/benches/seq_tb.sv" "$root/rtl/ishex_seq.sv"
iverilog -g2012 -Wall -o seq_reset_tb.vvp "$root/benches/seq_reset_tb.sv" "$root/rtl/ishex_seq.sv"
vvp -n seq_tb.vvp > seq_tb.log
vvp -n seq_reset_tb.vvp > seq_reset_tb.log

# a bench that stops before its summary line has failed
grep -E '^failures = [0-9]+$' seq_tb.log || { echo "the self-checking bench printed no summary"; exit 1; }
grep -E '^unknown_outputs = [0-9]+$' seq_reset_tb.log || { echo "the reset test printed no summary"; exit 1; }
grep '^FAIL' seq_tb.log | head -20 || true
