#!/bin/sh
set -eu
cd "$(dirname "$0")/../.."
jobs=${JOBS:-$(nproc)}
work=build/faults/pade_denominator_negated
copy=$work/project
net="--layer met1 --length 5000 --driver 10 --load 2"

fail() {
    echo "Pade fault test: FAIL: $*" >&2
    exit 1
}

[ -x build/cmake/icorra ] || fail "no clean binary build/cmake/icorra; run make binary first"
rm -rf "$work"
mkdir -p "$copy"

# the clean model is stable
build/cmake/icorra wire $net > "$work/clean.txt" 2>&1 || fail "the clean binary found no stable order: $(cat "$work/clean.txt")"

# patched copy
JOBS=$jobs tests/faults/patched_copy.sh "$copy" tests/faults/pade_denominator_negated.patch

# every order up to 20 is unstable
status=0
"$copy/build/cmake/icorra" wire $net > "$work/wire.txt" 2>&1 || status=$?
cat "$work/wire.txt"
[ "$status" = 1 ] || fail "icorra wire exited with $status on the patched copy"
grep -q "net met1_5000um has no stable order up to q = 20" "$work/wire.txt" || fail "the error does not name the net and q = 20"

# the bench judges the q = 1 energies on a value, never a crash, and counts what did not converge
status=0
(cd "$copy" && build/cmake/icorra wire bench --cases tests/cases/wire_fault.toml -j "$jobs") > "$work/bench.txt" 2> "$work/bench.log" || status=$?
[ "$status" = 0 ] || fail "the bench exited with $status: $(tail -n 3 "$work/bench.log")"
cat "$work/bench.txt"
! grep -q "= inf" "$work/bench.txt" || fail "the bench printed inf"
awk -F' = ' '$1 == "energy_error_pct" && $2 > 5 { found = 1 } END { exit !found }' "$work/bench.txt" ||
    fail "no energy of the unstable net misses 5%"
grep -qx "unconverged_count = 2" "$work/bench.txt" || fail "the far node and the energies are not counted as unconverged"
echo "Pade fault test: PASS"
