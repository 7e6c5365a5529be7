# Timing for clocked operation (issue 14 item 2; sim/clocked_timing.py, README
# "Timing for clocked operation").
# - `make clocked-report`: every chain at both corners (transistor-level fmax
#   by bisection, OpenSTA's DC path), the view fitted into
#   views/clocked/otadia_<corner>_clocked.{lib,sdc} (the DC Liberty's delay
#   tables transformed a + k d per cell and output edge; the offset) and
#   reports/clocked_timing.md. About 20 min on 2 cores; not part of make test.
# - clocked_timing: OpenSTA's DC paths equal the report's, the committed view
#   is exactly what the fit of the report's training rows generates, and one
#   held-out chain per corner is simulated just inside and just outside the
#   15 % band around OpenSTA's prediction (4 transients).
# - fault_clocked_delays_halved: the view with every clocked delay halved:
#   the check must fail.
# The corners' DC Liberty files are the committed views/otadia_tt_1p20V_25C.lib
# and views/otadia_ss_1p08V_m40C.lib (sim/characterize.py).
CLOCKED := python3 sim/clocked_timing.py
CLOCKED_DIR := $(BUILD)/clocked
CHECKS += clocked_timing fault_clocked_delays_halved
.PHONY: clocked-report

clocked-report: pex
	@$(CLOCKED) sweep --pex $(PEX) --out $(CLOCKED_DIR)/sweep.json
	@$(CLOCKED) fit --sweep $(CLOCKED_DIR)/sweep.json --view-dir views/clocked
	@$(CLOCKED) report --sweep $(CLOCKED_DIR)/sweep.json --view-dir views/clocked --out reports/clocked_timing.md

check-clocked_timing: pex
	@$(RUN) clocked_timing $(CLOCKED) check --pex $(PEX) --report reports/clocked_timing.md --view-dir views/clocked

check-fault_clocked_delays_halved: pex
	@$(RUN) fault_clocked_delays_halved bash -c 'rm -rf $(FK)/clocked && \
	  python3 checks/damage_clocked_view.py views/clocked $(FK)/clocked && \
	  checks/expect_fail.sh $(CLOCKED) check --pex $(PEX) --report reports/clocked_timing.md --view-dir $(FK)/clocked'
