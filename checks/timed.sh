#!/usr/bin/env bash
# timed.sh STAGE COMMAND... — runs one build stage and records its wall time
# in build/timing/STAGE (checks/summary.sh prints them at the end of make test).
set -u
stage=$1; shift
mkdir -p build/timing
start=$(date +%s.%N)
"$@"
rc=$?
echo "$(date +%s.%N) - $start" | bc > "build/timing/$stage"
exit $rc
