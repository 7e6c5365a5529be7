#!/usr/bin/env bash
# run_check.sh NAME COMMAND...  — runs one check of `make test`, logs its
# output to build/logs/NAME.log and records "PASS|FAIL seconds NAME" in
# build/results/NAME. Always exits 0 so that independent checks all run;
# checks/summary.sh turns the records into the verdict.
set -u
name=$1; shift
mkdir -p build/logs build/results
start=$(date +%s.%N)
if "$@" >"build/logs/$name.log" 2>&1; then verdict=PASS; else verdict=FAIL; fi
secs=$(echo "$(date +%s.%N) - $start" | bc)
printf '%s %6.1fs %s\n' "$verdict" "$secs" "$name" | tee "build/results/$name"
if [ "$verdict" = FAIL ]; then tail -n 15 "build/logs/$name.log" | sed 's/^/    | /'; fi
exit 0
