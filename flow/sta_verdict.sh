#!/usr/bin/env bash
# sta_verdict.sh STA_REPORT — the block's timing report is good when OpenSTA
# printed no warning or error, every path has met slack, and every signal net
# carries parasitics (only the four supplies and a cell pin on no net, listed
# by flow/sta.tcl as 'open pin:', may be unannotated drivers).
set -u
rpt=$1
grep -qiE "^(warning|error)" "$rpt" && { echo "sta_verdict: warnings or errors in $rpt"; exit 1; }
grep -q "slack (MET)" "$rpt" || { echo "sta_verdict: no met path in $rpt"; exit 1; }
grep -q "slack (VIOLATED)" "$rpt" && { echo "sta_verdict: violated path in $rpt"; exit 1; }
grep -q "Found 0 partially unannotated drivers" "$rpt" || { echo "sta_verdict: partially unannotated drivers"; exit 1; }
open=$(awk '/^open pin: / {print $3}' "$rpt")
bad=$(awk '/unannotated drivers\./ && !/partially/ {on=1; next} /partially unannotated/ {on=0} on && NF {print $1}' "$rpt" |
      grep -vxE "VDD|VSS|VPHI|VPHIB" | grep -vxF -f <(echo "$open") || true)
[ -z "$bad" ] || { echo "sta_verdict: signal nets without parasitics: $bad"; exit 1; }
echo "sta_verdict: ok"
