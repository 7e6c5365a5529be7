#!/usr/bin/env bash
# views_equal.sh COMMITTED FRESH — the committed views equal a fresh generation
# byte for byte (LEF, the four Liberty files, Verilog, datasheets).
set -u
for f in otadia.lef otadia_tt_1p20V_25C.lib otadia_ss_1p08V_125C.lib otadia_ss_1p08V_m40C.lib otadia_ff_1p32V_m40C.lib otadia.v; do
  diff -q "$1/$f" "$2/$f" || exit 1
done
diff -r -q "$1/datasheets" "$2/datasheets" || exit 1
echo "$1 equals a fresh generation ($2)"
