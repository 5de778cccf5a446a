#!/bin/sh
set -eu
cd "$(dirname "$0")/../.."

# The input edge of the written libraries: the output edge of the extracted nand2_1 of BUILD, B
# high, at tt_025C_1v80 into 116 fF, when its input is that same edge at that edge's own slew.
# From a 50 ps ramp, four passes each drive the cell with the mean shape of its last falling and
# rising output edges. Prints the [driver_waveform] points of config/sky130_fd_sc_hd.toml, each a
# time in units of the edge's 20 to 80% time and a share of the swing.
build=${1:-build}
kit=$PDK_ROOT/${PDK:-sky130A}
work=$build/driver_waveform
cell=sky130_fd_sc_hd__nand2_1
netlist=$build/netlists/extracted/$cell.spice
[ -f "$netlist" ] || { echo "driver_waveform.sh: no $netlist; run icorra netlist --netlist extracted first" >&2; exit 1; }
mkdir -p "$work"

levels="0.001 0.01 0.02 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95 0.98 0.99 0.999"
points="0 0 1.666667 1"
slew=50e-12
for pass in 1 2 3 4; do
    # the input rises at 1 ns and falls at 20 ns
    wave=$(awk -v points="$points" -v slew="$slew" 'BEGIN {
        n = split(points, p, " ")
        line = "0 0"
        for (k = 1; k < n; k += 2) line = line sprintf(" %.6e %.6e", 1e-9 + p[k] * slew, 1.8 * p[k + 1])
        for (k = 1; k < n; k += 2) line = line sprintf(" %.6e %.6e", 20e-9 + p[k] * slew, 1.8 * (1 - p[k + 1]))
        print line }')
    sed -e "s|{title}|driver waveform of $cell, pass $pass|" -e "s|{models}|$kit/libs.tech/combined/sky130.lib.spice|" \
        -e "s|{process}|tt|" -e "s|{temp}|25|" -e "s|{netlist}|$netlist|" -e "s|{vdd}|1.8|g" \
        -e "s|{wave}|$wave|" -e "s|{cell}|$cell|" -e "s|{load}|116f|" -e "s|{levels}|$levels|" \
        decks/driver_waveform.sp > "$work/pass$pass.sp"
    ngspice -b "$work/pass$pass.sp" > "$work/pass$pass.log" 2>&1 ||
        { echo "driver_waveform.sh: ngspice failed; see $work/pass$pass.log" >&2; exit 1; }
    result=$(awk -v count="$(echo $levels | wc -w)" '
        BEGIN { n = 0 }
        $1 == "icorra_level" { share[n] = $2; fall[n] = $3; rise[n] = $4; n++ }
        END {
            if (n != count) { print "driver_waveform.sh: ngspice measured " n " of " count " levels" > "/dev/stderr"; exit 1 }
            for (k = 0; k < n; k++) {
                if (share[k] == 0.2) low = k
                if (share[k] == 0.8) high = k
            }
            fall_span = fall[high] - fall[low]
            rise_span = rise[high] - rise[low]
            if (!(fall_span > 0 && rise_span > 0)) { print "driver_waveform.sh: an edge has no 20 to 80% time" > "/dev/stderr"; exit 1 }
            line = sprintf("%.6e", 0.5 * (fall_span + rise_span))
            for (k = 0; k < n; k++) {
                time = 0.5 * ((fall[k] - fall[0]) / fall_span + (rise[k] - rise[0]) / rise_span)
                line = line sprintf(" %.4f %g", time, k == 0 ? 0 : k == n - 1 ? 1 : share[k])
            }
            print line
        }' "$work/pass$pass.log")
    slew=${result%% *}
    points=${result#* }
    echo "driver_waveform.sh: pass $pass, 20 to 80% in $(awk -v s="$slew" 'BEGIN { printf "%.1f", 1e12 * s }') ps" >&2
done

echo "$points" | awk '{
    line = "points = ["
    for (k = 1; k < NF; k += 2) line = line (k > 1 ? ", " : "") "[" $k ", " $(k + 1) "]"
    print line "]" }'
