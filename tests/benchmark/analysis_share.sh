#!/bin/bash
set -u
folder=${1:?usage: analysis_share.sh FOLDER, as icorra char --keep-decks wrote it}
test -f "$folder/.spiceinit" || { echo "analysis_share: $folder holds no .spiceinit of icorra char --keep-decks" >&2; exit 1; }

# the first switching grid sweep of each cell
mapfile -t decks < <(cd "$folder" && ls | grep -E '^[^.]+\.grid\..*\.sp$' | grep -v '\.still\.' | awk -F. '!seen[$1]++')
[ ${#decks[@]} -gt 0 ] || { echo "analysis_share: no grid sweep in $folder" >&2; exit 1; }

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
cp "$folder/.spiceinit" "$scratch/"
printf '%-52s %10s %8s %10s %7s %11s\n' deck transients cpu_s analysis_s share timepoints
TIMEFORMAT='%3U %3S'
for deck in "${decks[@]}"; do
  # a reset clears ngspice's analysis time and counts, so they are printed before each reset and at the end
  sed -e 's/^\(\s*\)reset\s*$/\1rusage time tranpoints\n&/' -e 's/^echo icorra_done$/rusage time tranpoints\n&/' "$folder/$deck" > "$scratch/deck.sp"
  times=$( { time (cd "$scratch" && ngspice -b deck.sp > deck.log 2> deck.err); } 2>&1 ) || {
    echo "analysis_share: ngspice failed on $deck: $(head -c 300 "$scratch/deck.err")" >&2; exit 1; }
  grep -qx icorra_done "$scratch/deck.log" || { echo "analysis_share: $deck did not run to its end" >&2; exit 1; }
  if grep -hE '^\s*(Error|ERROR)\b' "$scratch/deck.log" "$scratch/deck.err" | grep -qv 'Error: measure'; then
    echo "analysis_share: ngspice reports an error on $deck" >&2; exit 1; fi
  transients=$(grep -c '^No. of Data Rows' "$scratch/deck.log")
  analysis=$(awk -F'= ' '/^Total analysis time \(seconds\) =/ { sum += $2; n++ } END { if (n) printf "%.3f", sum }' "$scratch/deck.log")
  points=$(awk -F'= ' '/^Transient timepoints =/ { sum += $2; n++ } END { if (n) printf "%d", sum }' "$scratch/deck.log")
  [ "$transients" -gt 0 ] && [ -n "$analysis" ] && [ -n "$points" ] || { echo "analysis_share: no transient or analysis time in $deck" >&2; exit 1; }
  read -r user system <<< "$times"
  awk -v deck="$deck" -v n="$transients" -v user="$user" -v sys="$system" -v analysis="$analysis" -v points="$points" 'BEGIN {
    cpu = user + sys
    printf "%-52s %10d %8.2f %10.2f %6.1f%% %11d\n", deck, n, cpu, analysis, 100 * analysis / cpu, points }' || exit 1
done
