#!/usr/bin/env bash
# liberty_sta.sh LIB... — OpenSTA reads the Liberty files without a single
# warning or error.
set -u
out=$(OTADIA_LIBS="$*" sta -no_init -exit "$(dirname "$0")/sta_read_liberty.tcl" 2>&1)
echo "$out"
if grep -qiE "warning|error" <<<"$out"; then echo "liberty_sta: OpenSTA complained"; exit 1; fi
echo "liberty_sta: read without warnings"
