#!/usr/bin/env bash
# summary.sh NAME... — prints every check's line and "N passed, N failed";
# exits non-zero if any check failed or did not run.
set -u
pass=0; fail=0
echo "---- make test: results ----"
for name in "$@"; do
  if [ -f "build/results/$name" ]; then
    line=$(cat "build/results/$name")
  else
    line="FAIL      -  $name (did not run)"
  fi
  echo "$line"
  case $line in PASS*) pass=$((pass + 1)) ;; *) fail=$((fail + 1)) ;; esac
done
for report in build/reports/*.txt; do
  [ -f "$report" ] && { echo "---- $(basename "$report" .txt) ----"; cat "$report"; }
done
echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
