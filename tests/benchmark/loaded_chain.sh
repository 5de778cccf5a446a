#!/bin/sh
# usage: loaded_chain.sh LIBRARY CORNER KIND OUT [SUBCIRCUITS]
# The nand2_1 chain of tests/cases/chain/nand2_fanout47.v in OpenSTA with LIBRARY, against one
# ngspice run of the same chain at CORNER, timed from stage 2's input to the output. ngspice runs
# icorra's KIND netlist of nand2_1, or the one in SUBCIRCUITS where it is given. Prints
# delay_error_pct for a rising and for a falling input.
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)

fail() {
    echo "loaded_chain: FAIL: $*" >&2
    exit 1
}

[ $# -eq 4 ] || [ $# -eq 5 ] || { echo "usage: $0 LIBRARY CORNER KIND OUT [SUBCIRCUITS]" >&2; exit 2; }
library=$1
corner=$2
kind=$3
out=$4
subcircuits=${5:-}
top=nand2_fanout47
netlist=$root/tests/cases/chain/$top.v
icorra=${ICORRA:-$root/build/cmake/icorra}

command -v sta >/dev/null || fail "sta is not on PATH"
[ -x "$icorra" ] || fail "$icorra is missing; make binary builds it"
[ -s "$library" ] || fail "library $library is missing or empty"
[ -z "$subcircuits" ] || [ -s "$subcircuits" ] || fail "subcircuits $subcircuits is missing or empty"
mkdir -p "$out"
paths=$out/$top.path
sta_log=$out/$top.sta.log
report=$out/$top.report
rm -f "$paths" "$sta_log" "$report"

# OpenSTA, with B held high by case analysis
echo "loaded_chain: timing $top with $library" >&2
LIB=$library NETLIST=$netlist TOP=$top INPUT=a OUTPUT=y INPUT_TRANSITION=0.05 LOAD=0.002 TIED="high 1" \
    PATH_OUT=$paths sta -no_init -no_splash -exit "$root/tcl/time_chain.tcl" > "$sta_log" 2>&1 ||
    fail "sta exits with $? on $top, see $sta_log"
if grep -q -i -e warning -e error "$sta_log"; then
    fail "$sta_log holds a warning or an error"
fi
[ -s "$paths" ] || fail "sta wrote no path file $paths"

# ngspice, each stage's arrival from the same input edge
echo "loaded_chain: simulating $top at $corner" >&2
set -- --corner "$corner" --netlist "$kind" --build "$root/build" --config "$root/config/sky130_fd_sc_hd.toml" \
    --library "$library" --from stage1/Y
[ -z "$subcircuits" ] || set -- "$@" --subcircuits "$subcircuits"
status=0
"$icorra" path "$@" "$netlist" "$paths" "$root/tests/cases/chain/$top.vector" > "$report" 2>&1 || status=$?
[ $status -le 1 ] || fail "icorra path exits with $status, see $report"
if grep -q '^icorra: ' "$report"; then
    fail "$(grep -m1 '^icorra: ' "$report"), see $report"
fi

figures=$(sed -n 's/^from stage1\/Y \(rise\|fall\) to y \(rise\|fall\): .*, error \([0-9.]*\)%$/\3/p' "$report")
[ "$(printf '%s\n' "$figures" | grep -c .)" -eq 2 ] || fail "$report gives no error for each input edge"
for figure in $figures; do
    echo "delay_error_pct = $figure"
done
