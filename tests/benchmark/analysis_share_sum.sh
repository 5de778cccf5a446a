#!/bin/sh
set -eu
cd "$(dirname "$0")/../.."

# the same two transients, summed over two resets and read once at the end with no reset
seconds() {
    tests/benchmark/analysis_share.sh "tests/cases/analysis_share/$1" | awk 'NR == 2 { print $4 }'
}
reset=$(seconds reset)
altered=$(seconds altered)
echo "analysis seconds: $reset with a reset before each transient, $altered with none"
awk -v reset="$reset" -v altered="$altered" 'BEGIN { exit !(reset > 0 && altered > 0 && reset / altered > 0.7 && reset / altered < 1.43) }'
