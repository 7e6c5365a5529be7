#!/usr/bin/env bash
# mult_report.sh OUT.md — reports/mult_energy.md (`make mult-report`, flow/mult.mk).
# Environment: MULT_TRAN, CMOS_MULT_TRAN (the block_tran.py run commands of
# the 2PASCL and the CMOS multiplier), MULT_VEC (the vector file), MT (work).
#  1. The smallest multicycle capture: K = 1, 2, ... KMAX clocks per vector
#     at mos_tt 27 C and mos_ss 27 C (both corners of a K side by side) until
#     both give every product right; every run is a row of the report.
#  2. If no K up to KMAX works: the same search at each lower frequency of
#     FREQS (the frequency that works is reported).
#  3. The CMOS multiplier with the same vectors at mos_tt 27 C, at that K (the
#     same bench) and at K = 1 (CMOS needs no multicycle capture).
# Every figure comes from sim/block_tran.py (its JSON); nothing is typed here.
set -u
out=$1
: "${KMAX:=8}" "${FREQS:=50e6 25e6 10e6}"
mkdir -p "$MT"
jsons=()
found=""
for f in $FREQS; do
  for k in $(seq 1 "$KMAX"); do
    ok=1
    for c in "mos_tt 27 tt27" "mos_ss 27 ss27"; do
      set -- $c
      j=$MT/${3}_${f}_k$k.json
      $MULT_TRAN --freq "$f" --cycles "$k" --vectors "$MULT_VEC" --corner "$1" --temp "$2" --work "$MT/${3}_${f}_k$k" --json "$j" \
        > "$MT/${3}_${f}_k$k.log" 2>&1 &
    done
    wait
    for c in tt27 ss27; do
      j=$MT/${c}_${f}_k$k.json
      tail -n 1 "$MT/${c}_${f}_k$k.log"
      [ -f "$j" ] || { echo "mult_report: the run $c f=$f K=$k broke (log: $MT/${c}_${f}_k$k.log)"; exit 2; }
      jsons+=(--json "$j")
      grep -q '"wrong": 0,' "$j" || ok=0
    done
    if [ $ok = 1 ]; then found="$f $k"; break 2; fi
  done
done
if [ -n "$found" ]; then
  set -- $found
  # the CMOS multiplier at the same K (the same bench) and at K = 1 (it needs no multicycle)
  for k in $(echo "$2 1" | tr ' ' '\n' | sort -un); do
    $CMOS_MULT_TRAN --freq "$1" --cycles "$k" --vectors "$MULT_VEC" --corner mos_tt --temp 27 --work "$MT/cmos_tt27_k$k" \
      --json "$MT/cmos_tt27_k$k.json" > "$MT/cmos_tt27_k$k.log" 2>&1 &
  done
  wait
  for k in $(echo "$2 1" | tr ' ' '\n' | sort -un); do
    tail -n 1 "$MT/cmos_tt27_k$k.log"
    [ -f "$MT/cmos_tt27_k$k.json" ] || { echo "mult_report: the CMOS run broke (log: $MT/cmos_tt27_k$k.log)"; exit 2; }
    jsons+=(--json "$MT/cmos_tt27_k$k.json")
  done
  echo "mult_report: the smallest multicycle capture: K = $2 clocks per vector at $(python3 -c "print(f'{$1/1e6:g}')") MHz"
else
  echo "mult_report: no K up to $KMAX at any of $FREQS Hz gives the right products"
fi
python3 "$(dirname "$0")/block_tran.py" report "${jsons[@]}" --out "$out" \
  --title "The 4 x 4 multiplier after extraction: 2PASCL against CMOS" --target "make mult-report" \
  --note "The second reference document (its 4 x 4 array 2PASCL multiplier, 0.18 um, 1 to 100 MHz) claims a" \
  --note "maximum power dissipation about 55 % lower than static CMOS; the comparison lines above are what" \
  --note "the routed, extracted blocks of this library give with this bench."
