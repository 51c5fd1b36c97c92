#!/bin/bash
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic}
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$out"

# The kit's functional cell models, without delays
for bench in decimator_tb reset_tb; do
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s "$bench" -o "$out/$bench.vvp" \
        "tb/logic/$bench.sv" rtl/decimator.sv build/decimator_gates.v \
        "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"
    vvp -n "$out/$bench.vvp" >"$out/$bench.log"
    grep -v '\$finish called' "$out/$bench.log"
done
