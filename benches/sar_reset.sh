#!/bin/sh
set -eu

run=${SIGNOFF_DIR:-build/sar_reset}
mkdir -p "$run"

iverilog -g2012 -Wall -Wno-timescale -o "$run/sar_reset.vvp" benches/sar_reset.sv rtl/alrmix_sar.sv
vvp -n "$run/sar_reset.vvp" > "$run/sar_reset.log"
cat "$run/sar_reset.log"

# vvp exits with 0 after a $finish, so the figure line is the proof that the test ran to its end
grep -Eq '^unknown_outputs = [0-9]+$' "$run/sar_reset.log"
