#!/bin/sh
set -eu
cd "$(dirname "$0")/../.."

# inv_1's pull-up and pull-down currents at mid-swing in ngspice, from the plain and extracted
# netlists of BUILD, against the current that the slope of each library's cell_rise and cell_fall
# over its two largest loads implies, VDD / (2 slope), at tt_025C_1v80
build=${1:-build}
kit=$PDK_ROOT/${PDK:-sky130A}
work=$build/drive
mkdir -p "$work"

for kind in plain extracted; do
    netlist=$build/netlists/$kind/sky130_fd_sc_hd__inv_1.spice
    [ -f "$netlist" ] || { echo "inv_1_drive.sh: no $netlist; run icorra netlist --netlist $kind first" >&2; exit 1; }
    sed -e "s|{title}|inv_1 drive, $kind|" -e "s|{models}|$kit/libs.tech/combined/sky130.lib.spice|" \
        -e "s|{process}|tt|" -e "s|{temp}|25|" -e "s|{netlist}|$netlist|" -e "s|{vdd}|1.8|g" \
        -e "s|{half}|0.9|" -e "s|{cell}|sky130_fd_sc_hd__inv_1|" decks/drive_current.sp > "$work/$kind.sp"
    ngspice -b "$work/$kind.sp" > "$work/$kind.log" 2>&1
    up=$(awk '$1 == "icorra_pull_up" { print $2 }' "$work/$kind.log")
    down=$(awk '$1 == "icorra_pull_down" { print $2 }' "$work/$kind.log")
    [ -n "$up" ] && [ -n "$down" ] || { echo "inv_1_drive.sh: ngspice gave no current; see $work/$kind.log" >&2; exit 1; }
    echo "ngspice $kind pull_up_uA $(awk -v i="$up" 'BEGIN { printf "%.1f", 1e6 * i }') pull_down_uA $(awk -v i="$down" 'BEGIN { printf "%.1f", -1e6 * i }')"
done

python3 - "$kit/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" \
    lib/tt_025C_1v80-plain/sky130_fd_sc_hd__tt_025C_1v80.lib lib/tt_025C_1v80-extracted/sky130_fd_sc_hd__tt_025C_1v80.lib <<'PYTHON'
import re
import sys


# a table of inv_1's output Y: slews, loads and rows, in ns and pF
def table(path, kind):
    text = open(path).read()
    cell = re.search(r'cell \("?sky130_fd_sc_hd__inv_1"?\)', text).start()
    pin = re.compile(r'pin \("?Y"?\)').search(text, cell).start()
    start = text.index(kind, pin)
    block = text[start:text.index("}", start)]
    slews = [float(x) for x in re.search(r'index_1\s*\(\s*"([^"]*)"', block).group(1).split(",")]
    loads = [float(x) for x in re.search(r'index_2\s*\(\s*"([^"]*)"', block).group(1).split(",")]
    rows = [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]*)"', block[block.index("values"):])]
    return slews, loads, rows


for name, path in zip(["kit", "plain", "extracted"], sys.argv[1:]):
    figures = []
    for kind in ["cell_rise", "cell_fall"]:
        slews, loads, rows = table(path, kind)
        slope = (rows[0][-1] - rows[0][-2]) / (loads[-1] - loads[-2]) * 1e3
        figures.append("%s_at_%.0ffF_ns %.4f %s_uA %.1f" % (kind, loads[-1] * 1e3, rows[0][-1], kind, 1e6 * 0.9 / slope))
    print("table %s slew_ps %.0f %s" % (name, slews[0] * 1e3, " ".join(figures)))
PYTHON
