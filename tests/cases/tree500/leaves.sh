#!/bin/sh
set -eu
cd "$(dirname "$0")/../../.."

# each leaf's 50% delay in icorra's report against the same leaf in ngspice's output
compare() {
    awk '
    BEGIN { count = 0 }
    FNR == NR && $1 == "node" {
        leaf[count] = $2
        sub(":", "", leaf[count])
        if (match($0, /: q [0-9]+, 50% delay [0-9.]+ ps/)) {
            text = substr($0, RSTART, RLENGTH)
            sub(/^: q /, "", text)
            split(text, parts, ", 50% delay ")
            orders[parts[1]]++
            delay[count] = parts[2] * 1e-12
        } else if ($0 ~ /: not converged by q = [0-9]+/) {
            delay[count] = "none"
        } else {
            print "tree500 leaves: unreadable line: " $0 > "/dev/stderr"
            unreadable = 1
            exit 1
        }
        count++
        next
    }
    FNR != NR && $1 ~ /^delay[0-9]+$/ { spice[substr($1, 6)] = $3 }
    END {
        if (unreadable)
            exit 1
        if (count == 0) { print "tree500 leaves: the report names no node" > "/dev/stderr"; exit 1 }
        worst = -1
        for (i = 0; i < count; i++) {
            if (!(i in spice)) { print "tree500 leaves: ngspice measured no delay for " leaf[i] > "/dev/stderr"; exit 1 }
            if (delay[i] == "none") { misses++; unconverged++; continue }
            floor = spice[i] > 40e-12 ? spice[i] : 40e-12
            error = 100 * (delay[i] - spice[i]) / floor
            if (error < 0) error = -error
            if (error > 5) misses++
            if (error > worst) { worst = error; at = i }
        }
        printf "leaves %d, not converged %d\n", count, unconverged
        for (q = 1; q <= 20; q++) if (q in orders) printf "q %d: %d leaves\n", q, orders[q]
        printf "past 5%% or 2 ps: %d\n", misses
        if (worst >= 0)
            printf "worst: %s, %.3f%% (model %.3f ps, ngspice %.3f ps)\n", leaf[at], worst, delay[at] * 1e12, spice[at] * 1e12
    }' "$1" "$2"
}

if [ "${1:-}" = "--compare" ]; then
    compare "$2" "$3"
    exit
fi

icorra=${ICORRA:-build/cmake/icorra}
work=build/benchmark/tree500_leaves
net=tests/cases/tree500/tree500.sp
mkdir -p "$work"

# every leaf in one model run and one ngspice run
started=$(date +%s%N)
status=0
"$icorra" wire --netlist $net --node leaves --deck "$work/reference.sp" > "$work/model.txt" 2> "$work/model.log" || status=$?
model_ms=$(( ($(date +%s%N) - started) / 1000000 ))
started=$(date +%s%N)
ngspice -b "$work/reference.sp" > "$work/reference.txt" 2>&1
reference_ms=$(( ($(date +%s%N) - started) / 1000000 ))
echo "icorra wire exit $status, $model_ms ms; ngspice $reference_ms ms"
compare "$work/model.txt" "$work/reference.txt"
