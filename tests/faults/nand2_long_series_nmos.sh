#!/bin/sh
set -eu
cd "$(dirname "$0")/../.."
jobs=${JOBS:-$(nproc)}
cell=sky130_fd_sc_hd__nand2_1
corner=tt_025C_1v80
clean=build/lib/$corner-plain/sky130_fd_sc_hd__$corner.lib
work=build/faults/nand2_long_series_nmos
copy=$work/project
miss="icorra:faults:nand2_long_series_nmos/rise"

fail() {
    echo "nand2 fault test: FAIL: $*" >&2
    exit 1
}

[ -f "$clean" ] || fail "no clean library $clean; run make lib CORNER=$corner NETLIST=plain first"

# patched copy
rm -rf "$work"
mkdir -p "$copy"
JOBS=$jobs tests/faults/patched_copy.sh "$copy" tests/faults/nand2_long_series_nmos.patch

# exactly one device changed
build/cmake/icorra netlist --corner $corner --cell $cell --build "$work/clean"
(cd "$copy" && build/cmake/icorra netlist --corner $corner --cell $cell)
diff "$work/clean/netlists/plain/$cell.spice" "$copy/build/netlists/plain/$cell.spice" > "$work/netlist.diff" || true
removed=$(grep -c '^<' "$work/netlist.diff" || true)
added=$(grep -c '^>' "$work/netlist.diff" || true)
[ "$removed" = 1 ] && [ "$added" = 1 ] || fail "the netlists differ in $removed and $added lines, not in one device"
before=$(sed -n 's/^< //p' "$work/netlist.diff")
after=$(sed -n 's/^> //p' "$work/netlist.diff")
[ "${before%% *}" = "${after%% *}" ] || fail "the changed lines name different devices"
echo "$before" | grep -q ' A ' || fail "the changed device has no gate A: $before"
echo "changed device: $before"
echo "           now: $after"

# patched library and the shift of every entry
(cd "$copy" && build/cmake/icorra char --corner $corner --cell $cell -j "$jobs" > /dev/null)
faulty=$work/faulty.lib
{ cat "$copy/build/lib/$corner-plain/header.lib" "$copy/build/lib/$corner-plain/cells/$cell.lib"; echo "}"; } > "$faulty"
build/cmake/icorra compare "$clean" "$faulty" --cell $cell > "$work/shifts.txt"
grep '^summary' "$work/shifts.txt"

# fall delays of A-Y move everywhere; moved rise entries are the listed miss
awk '$1 == "summary" && $3 == "A-Y" && $4 == "cell_fall:" { if ($5 != $7) bad = 1; seen = 1 }
     END { exit !(seen && !bad) }' "$work/shifts.txt" || fail "some A-Y cell_fall entries stay within the bound"
rise=$(awk '$1 != "summary" && ($3 == "cell_rise" || $3 == "rise_transition") && $NF == "yes"' "$work/shifts.txt" | wc -l)
listed=$(grep -c "^$miss " signoff/pending || true)
if [ "$rise" -gt 0 ]; then
    [ "$listed" = 1 ] || fail "$rise rise entries move past the bound and signoff/pending has no row $miss"
    echo "listed miss: $rise rise entries move past the bound ($miss); every shift is in $work/shifts.txt"
else
    [ "$listed" = 0 ] || fail "no rise entry moves past the bound, so the row $miss must go"
fi
echo "nand2 fault test: PASS"
