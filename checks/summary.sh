#!/usr/bin/env bash
# summary.sh NAME... — after the checks (each printed its own line as it
# finished, checks/run_check.sh): the lines of the checks that failed or did
# not run (again, so they are not lost above), the reports, a timing summary
# per stage (build stages from build/timing, checks grouped by what they
# check) and "N passed, N failed"; exits non-zero if any check failed or did
# not run. A passing check's line is printed once, by run_check.sh.
set -u
pass=0; fail=0
declare -A stage_secs stage_n
stage_of() {
  case $1 in
    unit_tests|pcell_wrapper|fuzz_*) echo "engine and PCells" ;;
    fault_*) echo "planted faults" ;;
    sweep_*|cells_drc_*|lvs_*|area_table|kit_xor) echo "cell DRC/LVS" ;;
    chain_*|tt_*|fmax|energy|logic_depth_*|cell_energy_*) echo "2PASCL simulation" ;;
    views_equal|lef_*|liberty_*|resim_*|logic_*) echo "views" ;;
    block_*|synth_*) echo "block" ;;
    *) echo "other" ;;
  esac
}
bad_lines=()
for name in "$@"; do
  if [ -f "build/results/$name" ]; then
    line=$(cat "build/results/$name")
  else
    line="FAIL      -  $name (did not run)"
  fi
  case $line in PASS*) pass=$((pass + 1)) ;; *) fail=$((fail + 1)); bad_lines+=("$line") ;; esac
  secs=$(echo "$line" | awk '{print $2}' | tr -d s)
  if [ "$secs" != "-" ]; then
    st=$(stage_of "$name")
    stage_secs[$st]=$(echo "${stage_secs[$st]:-0} + $secs" | bc)
    stage_n[$st]=$(( ${stage_n[$st]:-0} + 1 ))
  fi
done
if [ ${#bad_lines[@]} -gt 0 ]; then
  echo "---- failed or not run ----"
  printf '%s\n' "${bad_lines[@]}"
fi
for report in build/reports/*.txt; do
  [ -f "$report" ] && { echo "---- $(basename "$report" .txt) ----"; cat "$report"; }
done
echo "---- timing per stage (build: wall seconds of the last run; checks: summed, they run in parallel) ----"
for f in tools engine engine_asan primitives cells arrays pex lef liberty_tt liberty_ss liberty_ssm40 liberty_ff views openroad merge; do
  [ -f "build/timing/$f" ] && printf '  build %-22s %7.1f s\n' "$f" "$(cat "build/timing/$f")"
done
for st in "engine and PCells" "cell DRC/LVS" "2PASCL simulation" "views" "block" "planted faults" "other"; do
  [ -n "${stage_secs[$st]:-}" ] && printf '  checks %-21s %7.1f s in %d checks\n' "$st" "${stage_secs[$st]}" "${stage_n[$st]}"
done
# The characterization's share of this make test (its four corners run side by
# side: the longest is its wall time), when this run rebuilt it.
if [ -f build/timing/test_start ]; then
  total=$(echo "$(date +%s.%N) - $(cat build/timing/test_start)" | bc)
  char=0
  for f in build/timing/liberty_*; do
    [ "$f" -nt build/timing/test_start ] || continue
    char=$(echo "if ($(cat "$f") > $char) $(cat "$f") else $char" | bc)
  done
  if [ "$(echo "$char > 0" | bc)" = 1 ]; then
    printf '  characterization (corners side by side) %7.1f s of make test'"'"'s %7.1f s (%.0f %%)\n' \
      "$char" "$total" "$(echo "100 * $char / $total" | bc -l)"
  else
    printf '  make test: %7.1f s (the characterization was up to date)\n' "$total"
  fi
fi
echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
