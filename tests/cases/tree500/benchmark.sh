#!/bin/sh
set -eu
cd "$(dirname "$0")/../../.."
icorra=${ICORRA:-build/cmake/icorra}
work=build/benchmark/tree500
net=tests/cases/tree500/tree500.sp
runs=20
mkdir -p "$work"

# wall time of one run, averaged over a count of runs
average_ms() {
    count=$1
    shift
    started=$(date +%s%N)
    for run in $(seq "$count"); do
        "$@" > "$work/out.txt" 2>&1
    done
    echo $(( ($(date +%s%N) - started) / count / 1000 ))
}

# the model, and the ngspice deck of the same network
"$icorra" wire --netlist $net --deck "$work/reference.sp" > "$work/model.txt"
node=$(sed -n 's/^node \([^:]*\):.*/\1/p' "$work/model.txt")
model_ps=$(sed -n 's/^node [^:]*: q [0-9]*, 50% delay \([0-9.]*\) ps.*/\1/p' "$work/model.txt")
model_us=$(average_ms $runs "$icorra" wire --netlist $net)

# the bench's tolerances, then ngspice's default reltol with a step a hundredth of the run
reference_us=$(average_ms 5 ngspice -b "$work/reference.sp")
reference_ps=$(awk '$1 == "delay0" { printf "%.3f", $3 * 1e12 }' "$work/out.txt")
stop=$(awk '$1 == "tran" { print $3 }' "$work/reference.sp")
sed -e 's/reltol=1e-6/reltol=1e-3/' -e "s/^tran .*/tran $(awk -v stop="$stop" 'BEGIN { print stop / 100 }') $stop/" \
    "$work/reference.sp" > "$work/loose.sp"
loose_us=$(average_ms 5 ngspice -b "$work/loose.sp")
loose_ps=$(awk '$1 == "delay0" { printf "%.3f", $3 * 1e12 }' "$work/out.txt")
start_up_us=$(printf 'start-up\nv1 a 0 1\nr1 a 0 1\n.op\n.end\n' > "$work/start_up.sp"; average_ms 5 ngspice -b "$work/start_up.sp")

[ -n "$model_ps" ] && [ -n "$reference_ps" ] && [ -n "$loose_ps" ] || { echo "tree500 benchmark: a delay is missing" >&2; exit 1; }
printf 'run delay_ps error_pct wall_ms ratio\n'
printf 'icorra_q_%s %s %s %.2f 1\n' "$(sed -n 's/^node [^:]*: q \([0-9]*\),.*/\1/p' "$work/model.txt")" "$model_ps" \
    "$(awk -v m="$model_ps" -v r="$reference_ps" 'BEGIN { printf "%.3f", 100 * (m - r) / r }')" "$(echo "$model_us / 1000" | bc -l)"
for run in reference loose; do
    eval "us=\$${run}_us ps=\$${run}_ps"
    printf 'ngspice_%s %s %s %.2f %.1f\n' "$run" "$ps" \
        "$(awk -v m="$ps" -v r="$reference_ps" 'BEGIN { printf "%.3f", 100 * (m - r) / r }')" \
        "$(echo "$us / 1000" | bc -l)" "$(echo "$us / $model_us" | bc -l)"
done
printf 'ngspice_start_up - - %.2f -\n' "$(echo "$start_up_us / 1000" | bc -l)"
echo "node $node"
