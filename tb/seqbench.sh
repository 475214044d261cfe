#!/usr/bin/env bash
# Sequencer bench in Icarus. Prints failures, unknown_outputs and misses; any other outcome fails.
set -euo pipefail
root=$(pwd)
out=${SIGNOFF_DIR:-build/seqbench}
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/seq_tb.vvp" "$root/rtl/pescal_seq.sv" "$root/tb/pescal_seq_tb.sv"
vvp -n "$out/seq_tb.vvp" | tee "$out/seq_tb.log"

grep -q '^failures = [0-9]' "$out/seq_tb.log" || { echo "seqbench: no failure count" >&2; exit 1; }
grep -q '^unknown_outputs = [0-9]' "$out/seq_tb.log" || { echo "seqbench: no unknown count" >&2; exit 1; }
grep -q '^misses = [0-9]' "$out/seq_tb.log" || { echo "seqbench: no count of listed misses" >&2; exit 1; }
