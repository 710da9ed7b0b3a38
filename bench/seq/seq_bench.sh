#!/bin/sh
# ==============================================================================
# seq_bench.sh  Sequencer testbench against its reference model, Icarus
# ==============================================================================

set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/seq}
mkdir -p "$work"

# ---- compile -------------------------------------------------------------------
iverilog -g2012 -Wall -o "$work/kalsa_seq_tb.vvp" \
    "$root/rtl/kalsa_seq.sv" \
    "$root/tb/kalsa_seq_ref.sv" \
    "$root/tb/kalsa_seq_tb.sv"

# ---- run ---------------------------------------------------------------------
vvp -n "$work/kalsa_seq_tb.vvp" > "$work/kalsa_seq_tb.log"
cat "$work/kalsa_seq_tb.log"

# A run that stops before its summary has failed.
grep -q '^unknown_outputs = ' "$work/kalsa_seq_tb.log" || {
    echo "seq_bench: the testbench stopped before its summary" >&2
    exit 1
}
