#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)

# yosys-abc hangs where TERM is unset or dumb and TMPDIR is long
export TMPDIR=/tmp

# the scorr step of ABC's default script says this of every design without flip-flops
combinational='ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'

fail() {
    echo "mapping: FAIL: $*" >&2
    exit 1
}

usage() {
    echo "usage: $0 --corner CORNER [--netlist KIND] LIBRARY OUT DESIGN.v..." >&2
    echo "       $0 --no-path LIBRARY OUT DESIGN.v..." >&2
    echo "       $0 --cells LIBRARY NETLIST.v" >&2
    exit 2
}

check_log() {
    [ -s "$1" ] || fail "$1 is missing or empty"
    flagged=$(grep -i -e warning -e error "$1" | grep -v -F -x "$combinational" || true)
    if [ -n "$flagged" ]; then
        printf '%s\n' "$flagged" >&2
        fail "$1 holds a warning or an error"
    fi
}

library_cells() {
    sed -n 's/^[[:space:]]*cell[[:space:]]*([[:space:]]*"*\([^"[:space:])]*\)"*[[:space:]]*)[[:space:]]*{.*/\1/p' "$1"
}

# instance types of a netlist from write_verilog -noattr, where a line of another form stops the check
instance_types() {
    awk '
        /^\/\*.*\*\/$/ || /^$/ || /^module [^ ]+\(.*\);$/ || /^endmodule$/ { next }
        /^  (input|output|inout|wire) .*;$/ { next }
        /[0-9]'\''[bBhHdDoO]/ { print FILENAME ":" FNR ": constant: " $0 | "cat 1>&2"; bad = 1; next }
        /^  assign [^ ]+ = [^ ]+;$/ { next }
        /^  [^ .][^ ]* [^ ]+ \($/ { print $1; next }
        /^    \.[A-Za-z_][A-Za-z0-9_]*\([^()]*\),?$/ { next }
        /^  \);$/ { next }
        { print FILENAME ":" FNR ": unread: " $0 | "cat 1>&2"; bad = 1 }
        END { exit bad }
    ' "$1"
}

# counts by cell, or a failure naming the cells the library lacks
check_cells() {
    [ -s "$1" ] || fail "library $1 is missing or empty"
    [ -s "$2" ] || fail "netlist $2 is missing or empty"
    cells=$(library_cells "$1")
    [ -n "$cells" ] || fail "library $1 defines no cell"
    types=$(instance_types "$2") || fail "$2 holds a constant or a line the check does not read"
    [ -n "$types" ] || fail "$2 instantiates no cell"
    foreign=$(printf '%s\n' "$types" | sort -u | grep -v -F -x -e "$cells" || true)
    [ -z "$foreign" ] || fail "$2 uses cells that $1 lacks: $(echo $foreign)"
    printf '%s\n' "$types" | sort | uniq -c
}

if [ "${1:-}" = --cells ]; then
    [ $# -eq 3 ] || usage
    check_cells "$2" "$3"
    exit 0
fi
# the path check runs unless --no-path is given, and then needs the library's corner
check_path=yes
corner=
kind=plain
while [ $# -gt 0 ]; do
    case $1 in
        --no-path) check_path=no; shift ;;
        --corner) [ $# -ge 2 ] || usage; corner=$2; shift 2 ;;
        --netlist) [ $# -ge 2 ] || usage; kind=$2; shift 2 ;;
        -*) usage ;;
        *) break ;;
    esac
done
[ $# -ge 3 ] || usage
[ $check_path = no ] || [ -n "$corner" ] || usage
library=$1
out=$2
shift 2

for tool in yosys sta; do
    command -v $tool >/dev/null || fail "$tool is not on PATH"
done
icorra=${ICORRA:-$root/build/cmake/icorra}
if [ $check_path = yes ]; then
    [ -x "$icorra" ] || fail "$icorra is missing; make binary builds it"
fi
[ -s "$library" ] || fail "library $library is missing or empty"
mkdir -p "$out"

for design in "$@"; do
    [ -s "$design" ] || fail "design $design is missing or empty"
    top=$(basename "$design" .v)
    netlist=$out/$top.mapped.v
    yosys_log=$out/$top.yosys.log
    sta_log=$out/$top.sta.log
    sta_path=$out/$top.sta.path
    report=$out/$top.path.txt
    rm -f "$netlist" "$yosys_log" "$sta_log" "$sta_path" "$report" "$out/$top.cells"

    # map
    DESIGN=$design TOP=$top LIB=$library NETLIST=$netlist \
        yosys -c "$root/tcl/map.tcl" > "$yosys_log" 2>&1 ||
        fail "yosys exits with $? on $design: $(grep -m1 ERROR "$yosys_log"), see $yosys_log"
    check_log "$yosys_log"
    check_cells "$library" "$netlist" > "$out/$top.cells"

    # time
    LIB=$library NETLIST=$netlist TOP=$top PATH_OUT=$sta_path \
        sta -no_init -no_splash -exit "$root/tcl/read_mapped.tcl" > "$sta_log" 2>&1 || fail "sta exits with $? on $netlist, see $sta_log"
    check_log "$sta_log"
    arrival=$(sed -n 's/^worst arrival //p' "$sta_log")
    [ -n "$arrival" ] || fail "$sta_log gives no worst arrival"
    [ -s "$sta_path" ] || fail "sta wrote no path file $sta_path"

    echo "$top: worst arrival $arrival"

    # the worst path again in ngspice, its side inputs held at the design's vector
    if [ $check_path = yes ]; then
        vector=$(dirname "$design")/$top.vector
        [ -s "$vector" ] || fail "vector $vector is missing or empty"
        status=0
        "$icorra" path --corner "$corner" --netlist "$kind" --build "$root/build" \
            --config "$root/config/sky130_fd_sc_hd.toml" --library "$library" \
            "$netlist" "$sta_path" "$vector" > "$report" 2>&1 || status=$?
        endpoints=$(grep '^endpoint ' "$report" || true)
        [ -z "$endpoints" ] || printf '%s\n' "$endpoints" | sed "s/^/$top: /"
        if [ $status -ne 0 ]; then
            reason=$(grep -m1 -e '^icorra: ' -e ' past ' "$report" || true)
            fail "icorra path exits with $status on $netlist: $reason, see $report"
        fi
        [ -n "$endpoints" ] || fail "$report gives no endpoint error"
    fi
    cat "$out/$top.cells"
done
