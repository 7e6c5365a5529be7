# The 4-chain at every corner of the Liberty set (issue 14 item 1; sim/corners.py).
# - `make corners-report`: reports/corners.md (per corner the verdict at
#   50 MHz and the fmax scan; the slow process at 1.08 V at -40, 27 and
#   125 C, to show which slow corner the Liberty must name). About 2 CPU-min.
# - corners_<key>: one row of the committed report re-simulated (the 50 MHz
#   verdict, right at fmax, wrong at the first wrong step; and the Liberty
#   names the worst slow corner). Three chain runs each.
# - fault_corners_fmax_edited: the report with ssm40's fmax raised by one
#   step must fail corners_ssm40.
CORNER_KEYS := tt25 ss125 ssm40 ffm40 ss27
CORNERS_PY := python3 sim/corners.py
CHECKS += $(addprefix corners_,$(CORNER_KEYS)) fault_corners_fmax_edited
.PHONY: corners-report

corners-report: pex
	@$(CORNERS_PY) report --pex $(PEX) --out reports/corners.md

check-corners_%: pex
	@$(RUN) corners_$* $(CORNERS_PY) check --pex $(PEX) --report reports/corners.md --corner $*

check-fault_corners_fmax_edited: pex
	@$(RUN) fault_corners_fmax_edited bash -c 'mkdir -p $(FK)/corners && \
	  python3 -c "import re, sys; t = open(sys.argv[1]).read(); \
	    print(re.sub(r\"^(\| ssm40 \|[^|]+\| \w+ \| )(\d+) \| (\d+) \|$$\", \
	      lambda m: m.group(1) + str(int(m.group(2)) + 5) + \" | \" + str(int(m.group(3)) + 5) + \" |\", t, flags=re.M), end=\"\")" \
	    reports/corners.md > $(FK)/corners/corners.md && \
	  ! cmp -s reports/corners.md $(FK)/corners/corners.md && \
	  checks/expect_fail.sh $(CORNERS_PY) check --pex $(PEX) --report $(FK)/corners/corners.md --corner ssm40'
