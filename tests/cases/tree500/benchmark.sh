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

# the model, and the ngspice decks of the same network
"$icorra" wire --netlist $net --deck "$work/reference.sp" --energy-deck "$work/energies.sp" > "$work/model.txt"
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

# each resistor's energy against ngspice's integral of i*i*R on the same network, as the bench takes it,
# then at ngspice's default reltol with a step a hundredth of the run
energy_list() {
    awk '$1 ~ /^energy[0-9]+$/ && $2 == "=" { print substr($1, 7), $3 }' "$work/out.txt"
}
energies_us=$(average_ms 5 ngspice -b "$work/energies.sp")
energy_list > "$work/spice_energies.txt"
energy_stop=$(awk '$1 == "tran" { print $3 }' "$work/energies.sp")
sed -e 's/reltol=1e-6/reltol=1e-3/' -e "s/^tran .*/tran $(awk -v stop="$energy_stop" 'BEGIN { print stop / 100 }') $energy_stop/" \
    "$work/energies.sp" > "$work/loose_energies.sp"
loose_energies_us=$(average_ms 5 ngspice -b "$work/loose_energies.sp")
energy_list > "$work/loose_spice_energies.txt"
awk '/^resistor energies/ { on = 1; next } /^node / { on = 0 } on { print NR, $2 * 1e-12 }' "$work/model.txt" > "$work/model_energies.txt"
for list in model_energies loose_spice_energies; do
    [ "$(wc -l < "$work/spice_energies.txt")" -gt 0 ] && \
      [ "$(wc -l < "$work/spice_energies.txt")" = "$(wc -l < "$work/$list.txt")" ] || \
      { echo "tree500 benchmark: $list.txt and spice_energies.txt hold unequal counts of resistors" >&2; exit 1; }
done

# the worst resistor against the reference, over 0.4 pJ as in the bench
worst_error() {
    paste "$work/$1.txt" "$work/spice_energies.txt" | awk '
      { model = $2; spice = $4; floor = spice > 0.4e-12 ? spice : 0.4e-12
        error = 100 * (model > spice ? model - spice : spice - model) / floor
        if (error > worst) worst = error }
      END { printf "%.3f", worst }'
}
printf 'energy run resistors worst_error_pct wall_ms ratio\n'
printf 'icorra_q_%s %s %s %.2f 1\n' "$(sed -n 's/^energies at q \([0-9]*\) .*/\1/p' "$work/model.txt")" \
    "$(wc -l < "$work/model_energies.txt")" "$(worst_error model_energies)" "$(echo "$model_us / 1000" | bc -l)"
printf 'ngspice_energies %s 0.000 %.2f %.1f\n' "$(wc -l < "$work/spice_energies.txt")" \
    "$(echo "$energies_us / 1000" | bc -l)" "$(echo "$energies_us / $model_us" | bc -l)"
printf 'ngspice_loose_energies %s %s %.2f %.1f\n' "$(wc -l < "$work/loose_spice_energies.txt")" \
    "$(worst_error loose_spice_energies)" "$(echo "$loose_energies_us / 1000" | bc -l)" \
    "$(echo "$loose_energies_us / $model_us" | bc -l)"
