# Timing for clocked operation (issue 14 item 2; sim/clocked_timing.py, README
# "Timing for clocked operation").
# - `make clocked-report`: every chain at both corners (transistor-level fmax
#   by bisection, OpenSTA's DC path), the per-cell derates fitted into
#   views/clocked/otadia_<corner>_clocked.sdc and reports/clocked_timing.md.
#   About 10 min on 2 cores; not part of make test.
# - clocked_timing: OpenSTA's DC paths equal the report's, the committed SDC
#   is the fit of the report's training rows, and one held-out chain per
#   corner is simulated just inside and just outside the 15 % band around
#   OpenSTA's prediction (4 transients).
# - fault_clocked_derate_halved: the SDCs with every derate halved: the check
#   must fail.
# The corners' DC Liberty files are the committed views/otadia_tt_1p20V_25C.lib
# and views/otadia_ss_1p08V_m40C.lib (sim/characterize.py).
CLOCKED := python3 sim/clocked_timing.py
CLOCKED_DIR := $(BUILD)/clocked
CHECKS += clocked_timing fault_clocked_derate_halved
.PHONY: clocked-report

clocked-report: pex
	@$(CLOCKED) sweep --pex $(PEX) --out $(CLOCKED_DIR)/sweep.json
	@$(CLOCKED) fit --sweep $(CLOCKED_DIR)/sweep.json --sdc-dir views/clocked
	@$(CLOCKED) report --sweep $(CLOCKED_DIR)/sweep.json --sdc-dir views/clocked --out reports/clocked_timing.md

check-clocked_timing: pex
	@$(RUN) clocked_timing $(CLOCKED) check --pex $(PEX) --report reports/clocked_timing.md --sdc-dir views/clocked

check-fault_clocked_derate_halved: pex
	@$(RUN) fault_clocked_derate_halved bash -c 'rm -rf $(FK)/clocked && mkdir -p $(FK)/clocked && \
	  for f in views/clocked/*.sdc; do python3 checks/damage_clocked_sdc.py $$f $(FK)/clocked/$$(basename $$f); done && \
	  checks/expect_fail.sh $(CLOCKED) check --pex $(PEX) --report reports/clocked_timing.md --sdc-dir $(FK)/clocked'
