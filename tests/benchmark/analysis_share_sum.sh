#!/bin/sh
set -eu
cd "$(dirname "$0")/../.."

# the same two transients, summed over two resets and read once at the end with no reset
reset=$(tests/benchmark/analysis_share.sh tests/cases/analysis_share/reset | awk 'NR == 2 { print $6, $4 }')
altered=$(tests/benchmark/analysis_share.sh tests/cases/analysis_share/altered | awk 'NR == 2 { print $6, $4 }')
echo "timepoints and analysis seconds: ${reset:-none} with a reset before each transient, ${altered:-none} with none"

# timepoints are a count and must agree exactly, where the seconds depend on the machine's load
awk -v reset="${reset%% *}" -v altered="${altered%% *}" 'BEGIN { exit !(reset > 0 && reset == altered) }'
