#!/bin/sh
set -eu
cd "$(dirname "$0")/../.."
jobs=${JOBS:-$(nproc)}
work=build/faults/spef_driver_folded
copy=$work/project
cases=tests/cases/wire_spef_fault.toml

fail() {
    echo "SPEF fold fault test: FAIL: $*" >&2
    exit 1
}

[ -x build/cmake/icorra ] || fail "no clean binary build/cmake/icorra; run make binary first"
rm -rf "$work"
mkdir -p "$copy"

# the clean binary keeps the driver's resistor apart
build/cmake/icorra wire bench --cases $cases --build "$work/clean" -j "$jobs" > "$work/clean.txt" 2> "$work/clean.log" ||
    fail "the clean bench failed: $(tail -n 3 "$work/clean.log")"
grep -q "^split_error_pct = " "$work/clean.txt" || fail "the clean bench printed no split: $(cat "$work/clean.txt")"
awk -F' = ' '/_error_pct/ && $2 > 5 { found = 1 } END { exit found }' "$work/clean.txt" ||
    fail "the clean binary misses 5% on the net: $(cat "$work/clean.txt")"

# patched copy
JOBS=$jobs tests/faults/patched_copy.sh "$copy" tests/faults/spef_driver_folded.patch

# the bench fails the folded net on its energies and its split, on values
status=0
(cd "$copy" && build/cmake/icorra wire bench --cases $cases -j "$jobs") > "$work/bench.txt" 2> "$work/bench.log" || status=$?
[ "$status" = 0 ] || fail "the bench exited with $status: $(tail -n 3 "$work/bench.log")"
cat "$work/bench.txt"
awk -F' = ' '$1 == "energy_error_pct" && $2 > 5 { found = 1 } END { exit !found }' "$work/bench.txt" ||
    fail "no resistor energy misses 5%"
awk -F' = ' '$1 == "split_error_pct" && $2 > 5 { found = 1 } END { exit !found }' "$work/bench.txt" ||
    fail "the split does not miss 5%"
echo "SPEF fold fault test: PASS"
