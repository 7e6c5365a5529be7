# Per-cell reports (issue 11, items 4 and 5), included from the Makefile.
# Every cell comes from its declaration (cells/<dir>/<dir>.toml via
# sim/cells.py): a new cell folder adds its rows, nothing here names it.
# - `make cell-reports` (also run by `make reports`): reports/cell_energy.md
#   (energy per cycle of every combinational cell beside its kit cell at 1,
#   10, 50, 100 MHz, and the XOR2 cells side by side as the second reference
#   document's Table 2) and reports/logic_depth.md (logic depth per
#   evaluation phase, per corner, INV_X1 and NAND2_X1 chains), both printed by
#   sim/cell_reports.py.
# - logic_depth_<corner>: re-runs the corner's chains; each depth must be >= 1
#   and equal reports/logic_depth.md (tt27 also re-runs every chain with a 4x
#   finer step and reltol 1e-5: the depth must not change).
# - fault_logic_depth_d2_cut: the INV_X1 chain at tt27 with stage 2's D2 cut
#   from VPHIB (checks/damage_cell.py vphib_open, extracted) must not
#   reproduce the committed depth.
# - cell_energy_row: INV_X1 at 10 MHz re-run; its row must equal the committed
#   one (every figure within 1 % or 0.02 fJ, same verdicts and kit cell).
# - fault_cell_energy_edited: that row's sum edited in a copy of the report:
#   cell_energy_row's comparison must fail.
# - kit_synth: every composite kit counterpart (a toml's kit_netlist, e.g.
#   cells/ha_x1/ha_x1.kit.sp) holds the kit cells yosys/abc map the cell's
#   function to on the kit Liberty (sim/kit_cells.py synth).
# - fault_kit_synth_other_cell: HA_X1's sg13g2_and2_1 replaced by
#   sg13g2_nand2_1 in a copy of the cell folders: kit_synth must fail.
# - cell_energy_composite: HA_X1 at 10 MHz re-run beside its composite kit
#   counterpart (sg13g2_xor2_1 + sg13g2_and2_1); its row must equal the
#   committed one (figures, both logic verdicts, the kit cells named).
# - fault_kit_netlist_swapped: HA_X1's kit_netlist with S and CO swapped on
#   the kit cells' outputs in a copy of the cell folders: the kit side's logic
#   is WRONG, cell_energy_composite's comparison must fail.
# - fault_kit_netlist_unknown_cell: a kit cell name that is not in the kit
#   (sg13g2_and2_9): the energy report must stop with an error naming the
#   file and line of the X card.
CELL_REPORT_CHECKS := $(addprefix logic_depth_,$(SIM_CORNERS)) fault_logic_depth_d2_cut cell_energy_row fault_cell_energy_edited \
  kit_synth fault_kit_synth_other_cell cell_energy_composite fault_kit_netlist_swapped fault_kit_netlist_unknown_cell
CHECKS += $(CELL_REPORT_CHECKS)
.PHONY: cell-reports kit-pex
CREP := python3 sim/cell_reports.py
KIT_PEX := $(PEX)/kit
KIT_PEX_CELLS := $(shell python3 sim/cells.py list --kit)

# The kit cells named by the declarations, extracted like sg13g2_inv_1 (the
# kit GDS read where it lies, never copied).
kit-pex: $(KIT_PEX)/.stamp
$(KIT_PEX)/.stamp: sim/pex.py checks/pex.tcl $(CELL_DECLS)
	@mkdir -p $(KIT_PEX)
	@checks/timed.sh kit-pex bash -c 'set -e; for k in $(KIT_PEX_CELLS); do python3 sim/pex.py $(KIT_GDS) $$k $(KIT_PEX)/$$k.spice --well VDD; done'
	@touch $@

reports: cell-reports

# The datasheets' energy plots (issue 14 item 4): every combinational cell
# and its kit cell against frequency and load (sim/cell_reports.py plots,
# PLOT_SWEEP), PNG into build/views/img beside the layouts, never committed.
# Built by `make` (all), not by `make test`: no check reads them.
.PHONY: datasheet-plots
all: datasheet-plots
DSPLOT_STAMP := $(BV)/img/.plots-stamp
datasheet-plots: $(DSPLOT_STAMP)
$(DSPLOT_STAMP): $(PEX_STAMP) $(KIT_PEX)/.stamp sim/cell_reports.py sim/energy_report.py sim/twopascl.py sim/kit_cells.py $(CELL_DECLS)
	@checks/timed.sh datasheet-plots $(CREP) plots --pex $(PEX) --kit-pex $(KIT_PEX) --img $(BV)/img
	@touch $@
cell-reports: pex kit-pex
	@mkdir -p reports
	@checks/timed.sh cell-energy $(CREP) energy --pex $(PEX) --kit-pex $(KIT_PEX) --out reports/cell_energy.md
	@checks/timed.sh logic-depth $(CREP) depth --pex $(PEX) --out reports/logic_depth.md

check-logic_depth_%: pex
	@$(RUN) logic_depth_$* $(CREP) depth --pex $(PEX) --corners $* --check reports/logic_depth.md $(if $(filter tt27,$*),--converge)

D2CUT := $(FK)/d2_cut
check-fault_logic_depth_d2_cut: pex
	@$(RUN) fault_logic_depth_d2_cut bash -c 'rm -rf $(D2CUT) && mkdir -p $(D2CUT) && \
	  klayout -zz -r checks/damage_cell.py -rd in=$(BUILD)/cells/inv_x1.gds -rd out=$(D2CUT)/inv_x1.gds -rd damage=vphib_open && \
	  python3 sim/pex.py $(D2CUT)/inv_x1.gds INV_X1 $(D2CUT)/cut.spice && \
	  sed -E "s/^(\.subckt) INV_X1 /\1 INV_X1_D2CUT /" $(D2CUT)/cut.spice > $(D2CUT)/INV_X1_D2CUT.spice && \
	  grep -q "^.subckt INV_X1_D2CUT " $(D2CUT)/INV_X1_D2CUT.spice && ! cmp -s $(D2CUT)/cut.spice $(PEX)/INV_X1.spice && \
	  checks/expect_fail.sh $(CREP) depth --pex $(PEX) --corners tt27 --chains inv_x1.A \
	    --subst 2=$(D2CUT)/INV_X1_D2CUT.spice:INV_X1_D2CUT --check reports/logic_depth.md'

check-cell_energy_row: pex kit-pex
	@$(RUN) cell_energy_row $(CREP) energy --pex $(PEX) --kit-pex $(KIT_PEX) --cells INV_X1 --freqs 10e6 --check reports/cell_energy.md

check-fault_cell_energy_edited: pex kit-pex
	@$(RUN) fault_cell_energy_edited bash -c 'rm -rf $(FK)/cell_energy && mkdir -p $(FK)/cell_energy && \
	  sed -E "/^\| INV_X1 \| 10 \|/s/\*\* +([0-9])/** 9\1/" reports/cell_energy.md > $(FK)/cell_energy/cell_energy.md && \
	  ! cmp -s reports/cell_energy.md $(FK)/cell_energy/cell_energy.md && \
	  checks/expect_fail.sh $(CREP) energy --pex $(PEX) --kit-pex $(KIT_PEX) --cells INV_X1 --freqs 10e6 --check $(FK)/cell_energy/cell_energy.md'

# A copy of the cell folders (declarations only, text) with HA_X1's
# kit_netlist damaged by the sed expression $(2), into $(FK)/kitnet/$(1).
kitnet_copy = rm -rf $(FK)/kitnet/$(1) && mkdir -p $(FK)/kitnet/$(1) && cp -r cells $(FK)/kitnet/$(1)/cells && \
  sed -E $(2) cells/ha_x1/ha_x1.kit.sp > $(FK)/kitnet/$(1)/cells/ha_x1/ha_x1.kit.sp && \
  ! cmp -s cells/ha_x1/ha_x1.kit.sp $(FK)/kitnet/$(1)/cells/ha_x1/ha_x1.kit.sp && \
  diff cells/ha_x1/ha_x1.kit.sp $(FK)/kitnet/$(1)/cells/ha_x1/ha_x1.kit.sp;

check-kit_synth:
	@$(RUN) kit_synth python3 sim/kit_cells.py synth

check-fault_kit_synth_other_cell:
	@$(RUN) fault_kit_synth_other_cell bash -c '$(call kitnet_copy,synth,"s/ sg13g2_and2_1$$/ sg13g2_nand2_1/") \
	  checks/expect_fail.sh python3 sim/kit_cells.py synth --sym $(FK)/kitnet/synth/cells'

check-cell_energy_composite: pex kit-pex
	@$(RUN) cell_energy_composite $(CREP) energy --pex $(PEX) --kit-pex $(KIT_PEX) --cells HA_X1 --freqs 10e6 --check reports/cell_energy.md

check-fault_kit_netlist_swapped: pex kit-pex
	@$(RUN) fault_kit_netlist_swapped bash -c '$(call kitnet_copy,swap,"s/^(Xs) S /\1 CO /; s/^(Xco) CO /\1 S /") \
	  checks/expect_fail.sh $(CREP) energy --sym $(FK)/kitnet/swap/cells --pex $(PEX) --kit-pex $(KIT_PEX) --cells HA_X1 \
	    --freqs 10e6 --check reports/cell_energy.md'

check-fault_kit_netlist_unknown_cell:
	@$(RUN) fault_kit_netlist_unknown_cell bash -c '$(call kitnet_copy,unknown,"s/ sg13g2_and2_1$$/ sg13g2_and2_9/") \
	  python3 sim/cells.py list --kit --sym $(FK)/kitnet/unknown/cells 2>&1 | tee $(FK)/kitnet/unknown/err.txt; \
	  if grep -q "^cells: $(FK)/kitnet/unknown/cells/ha_x1/ha_x1.kit.sp:[0-9]*: Xco names .sg13g2_and2_9., not a cell of the kit" \
	    $(FK)/kitnet/unknown/err.txt; then echo caught; else echo MISSED; exit 1; fi'
