# Power views (issue 14 item 3), included by the Makefile (after the block's
# variables): the Liberty's leakage_power and internal_power groups
# (sim/power_char.py) on the routed block in OpenSTA's report_power, against
# the transistor level (sim/block_power.py).
#  - `make power-report`: sim/block_tran.py at the typical Liberty's corner
#    (mos_tt 25 C, 50 MHz; inputs through two INV_X1, and with ideal input
#    sources beside) and OpenSTA, all re-run: reports/block_power.md.
#  - block_power_view: both re-run (sim/block_tran.py, about 16 s of ngspice;
#    Icarus VCD + report_power, seconds); beyond 20 % it fails.
#  - fault_block_power_view: the committed Liberty with every internal_power
#    value doubled must fail the same comparison, made against the transistor
#    figure of the committed reports/block_power.md (no ngspice).
POWER := $(BUILD)/power
# The transistor reference: the Liberty's corner, each input pin driven through
# two INV_X1 (as the characterization drives a cell), each cell metered apart.
POWER_TRAN = $(BLOCK_TRAN) --corner mos_tt --temp 25 --freq 50e6 --input-stages INV_X1,INV_X1 --per-instance
BLOCK_POWER_ARGS = --netlist $(BB)/otadia_block.v --spef $(BB)/otadia_block.spef
# Not in CHECKS: block_power_view fails (OpenSTA -25.7 % against the
# transistor level, reports/block_power.md: a transition's energy grows with
# its input's arrival on the evaluation ramp, which no Liberty table indexes).
# A check that cannot pass is reported, never loosened; its planted fault means
# nothing while the check itself fails. Both stay runnable by name.
POWER_CHECKS_FAILING := block_power_view fault_block_power_view

.PHONY: power-report
power-report: block pex
	@mkdir -p $(POWER)/report
	@$(POWER_TRAN) --work $(POWER)/report/tran --json $(POWER)/report/tran_tt25.json
	@$(BLOCK_TRAN) --corner mos_tt --temp 25 --freq 50e6 --work $(POWER)/report/ideal --json $(POWER)/report/ideal_tt25.json
	@python3 sim/block_power.py report --lib views/$(LIB_TT) $(BLOCK_POWER_ARGS) --tran-json $(POWER)/report/tran_tt25.json \
	  --ideal-json $(POWER)/report/ideal_tt25.json --pex $(PEX) --work $(POWER)/report --out reports/block_power.md; \
	  test $$? -le 1  # 1: written, beyond the tolerance (the report says so; block_power_view is the verdict)

check-block_power_view: block pex
	@$(RUN) block_power_view bash -c '$(POWER_TRAN) --work $(POWER)/check/tran --json $(POWER)/check/tran_tt25.json && python3 sim/block_power.py check --lib views/$(LIB_TT) $(BLOCK_POWER_ARGS) \
	  --tran-json $(POWER)/check/tran_tt25.json --work $(POWER)/check'

check-fault_block_power_view: block
	@$(RUN) fault_block_power_view bash -c 'mkdir -p $(FK)/power && \
	  python3 checks/damage_liberty.py views/$(LIB_TT) $(FK)/power/$(LIB_TT) --internal-power-x2 && \
	  ! cmp -s views/$(LIB_TT) $(FK)/power/$(LIB_TT) && \
	  checks/expect_fail.sh python3 sim/block_power.py check --lib $(FK)/power/$(LIB_TT) $(BLOCK_POWER_ARGS) --work $(FK)/power/check'
