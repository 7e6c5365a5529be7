#!/usr/bin/env bash
# expect_fail.sh COMMAND... — a planted-fault check: passes only when COMMAND
# reports the fault by exiting 1 (its "wrong" verdict). Exit 0 (the fault
# went unseen) or any other code (the tool itself broke) fails the check.
"$@"
rc=$?
if [ $rc -eq 1 ]; then echo "caught"; exit 0; fi
echo "MISSED (exit $rc)"; exit 1
