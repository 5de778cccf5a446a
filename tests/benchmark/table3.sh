#!/bin/sh
set -eu
cd "$(dirname "$0")/../.."

# Table 3 of the paper on this kit: inv_1 and buf_8 of the extracted tt_025C_1v80 library into
# met1 and met3 at rc_typical, in BUILD/table3.txt
icorra=${ICORRA:-build/cmake/icorra}
build=${1:-build/table3}
jobs=${JOBS:-3}
library=lib/tt_025C_1v80-extracted/sky130_fd_sc_hd__tt_025C_1v80.lib

"$icorra" netlist --corner tt_025C_1v80 --netlist extracted --build "$build" \
    --cell sky130_fd_sc_hd__inv_1 --cell sky130_fd_sc_hd__buf_8 -j "$jobs" >&2
"$icorra" wire share --corner tt_025C_1v80 --netlist extracted --build "$build" --liberty "$library" \
    --driver-cell sky130_fd_sc_hd__inv_1 --driver-cell sky130_fd_sc_hd__buf_8 --driver-pin A --driver-slew 10 \
    --layer met1 --layer met3 --length 100 --length 1000 --length 5000 \
    --load-cell sky130_fd_sc_hd__inv_1 --load-pin A -j "$jobs" > "$build/table3.txt.part"
mv "$build/table3.txt.part" "$build/table3.txt"
cat "$build/table3.txt"
