#!/usr/bin/env bash
# Compiles the decoder and its testbench with Icarus, runs it, and fails unless both figures were printed.
set -euo pipefail
out=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/mf_decoder_tb.vvp" rtl/mf_decoder.sv rtl/mf_decoder_tb.sv
vvp -n "$out/mf_decoder_tb.vvp" | tee "$out/rtl.log"

for figure in failures unknowns; do
    grep -Eq "^$figure = [0-9]+$" "$out/rtl.log" || {
        echo "rtl_bench: the testbench printed no $figure" >&2
        exit 1
    }
done
