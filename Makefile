# Otadia: `make` builds the engine, the PCell library and every cell and view;
# `make test` runs every check (in parallel; `make -j` is set below).
# Generated output goes to build/ (ignored), never into the repository.

SHELL := /bin/bash
BUILD := build
ENGINE := $(BUILD)/engine
OTADIA := $(ENGINE)/otadia
LIB := $(ENGINE)/libotadia.so
JOBS ?= $(shell nproc)
KLAYOUT_PATH_OTADIA := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout:$(CURDIR)/python

MAKEFLAGS += --no-print-directory

CELL_NAMES := $(sort $(notdir $(wildcard cells/*)))
CELLS_STAMP := $(BUILD)/cells/.stamp
ARRAYS_STAMP := $(BUILD)/arrays/.stamp

.PHONY: all engine primitives cells arrays pex views views-update block reports test clean tools
all: engine primitives cells arrays pex views block

tools: $(BUILD)/.tools-ok
$(BUILD)/.tools-ok: checks/ensure_tools.sh
	@checks/ensure_tools.sh

ENGINE_SOURCES := $(shell find engine -name '*.cpp' -o -name '*.hpp' -o -name '*.h' -o -name CMakeLists.txt)
engine: $(OTADIA)
$(OTADIA) $(LIB) &: $(ENGINE_SOURCES) $(BUILD)/.tools-ok
	@cmake -S engine -B $(ENGINE) -DCMAKE_BUILD_TYPE=Release >/dev/null
	@checks/timed.sh engine bash -c 'cmake --build $(ENGINE) -j $(JOBS) 2>&1 | grep -E "error|warning|Error" || true'
	@test -x $(OTADIA) -a -f $(LIB) || { echo "engine build failed"; exit 1; }
	@touch $(OTADIA) $(LIB)

# The primitive sweep: 25 PCell instances in one GDS plus its reference netlist.
primitives: engine $(BUILD)/sweep/sweep.gds
$(BUILD)/sweep/sweep.gds: checks/primitive_sweep.py $(LIB)
	@checks/timed.sh primitives klayout -zz -r checks/primitive_sweep.py -rd out=$(BUILD)/sweep

# Every library cell from its symbolic source (a cell that cannot be routed
# stops the build with the router's report; the engine leaves an earlier GDS
# untouched, so its exit status is what counts).
cells: engine $(CELLS_STAMP)
$(CELLS_STAMP): $(wildcard cells/*/*.sym) template/row.tmpl $(OTADIA) cells/.
	@mkdir -p $(BUILD)/cells
	@# a cell folder that was removed (or moved to docs/pending) leaves no GDS behind
	@for g in $(BUILD)/cells/*.gds; do test -e "$$g" || continue; n=$$(basename $$g .gds); \
	  test -d cells/$$n || { rm -f $$g; echo "cells: $$n.gds removed (no cells/$$n)"; }; done
	@checks/timed.sh cells bash -c 'for c in $(CELL_NAMES); do $(OTADIA) cell cells/$$c/$$c.sym -o $(BUILD)/cells/$$c.gds 2>&1 | grep -v INFO; \
	  test $${PIPESTATUS[0]} -eq 0 || { echo "cell $$c was not generated"; exit 1; }; done'
	@touch $@

# Cells between TAPs, the abutment array, and the LVS wrappers.
arrays: cells $(ARRAYS_STAMP)
$(ARRAYS_STAMP): $(CELLS_STAMP) checks/cell_arrays.py $(wildcard cells/*/*.cdl)
	@checks/timed.sh arrays klayout -zz -r checks/cell_arrays.py -rd cells=$(BUILD)/cells -rd out=$(BUILD)/arrays
	@touch $@

# Magic extraction of every cell with devices, and of the kit's inverter for
# the CMOS comparison (the kit GDS is read where it lies, never copied).
PEX := $(BUILD)/pex
PEX_STAMP := $(PEX)/.stamp
KIT_GDS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
# Every cell with a function (declared in cells/<name>/<name>.toml, read by
# sim/cells.py): extracted, characterized, checked. Nothing else names them.
SIM_CELLS := $(shell python3 sim/cells.py list --pex)
LOGIC_CELLS := $(shell python3 sim/cells.py list --logic)
TIMED_CELLS := $(shell python3 sim/cells.py list --timed)
ifeq ($(strip $(SIM_CELLS)),)
$(error sim/cells.py could not read the cell declarations (run: python3 sim/cells.py list --pex))
endif
CELL_DECLS := $(wildcard cells/*/*.toml) $(wildcard cells/*/*.kit.sp) sim/cells.py
pex: cells $(PEX_STAMP)
$(PEX_STAMP): $(CELLS_STAMP) sim/pex.py checks/pex.tcl $(CELL_DECLS)
	@checks/timed.sh pex bash -c 'set -e; for c in $(SIM_CELLS); do python3 sim/pex.py $(BUILD)/cells/$$c.gds $$(echo $$c | tr a-z A-Z) $(PEX)/$$(echo $$c | tr a-z A-Z).spice; done; \
	  python3 sim/pex.py $(KIT_GDS) sg13g2_inv_1 $(PEX)/sg13g2_inv_1.spice --well VDD'
	@touch $@

# Views: LEF from the engine, Liberty from our ngspice runs (four corners),
# Verilog and datasheets from the Liberty, all into build/views; the committed
# copies in views/ must equal them (check views_equal). `make views-update`
# copies a fresh set into views/ after a deliberate change.
# The four corners run side by side, one process each (a corner's supply is
# process-wide, sim/twopascl.py set_vdd), launched by one recipe: plain `make`
# overlaps them too, and no two make instances (`views` and `block` under
# make test -j) can write the same file. Their CPU is that of running them one
# after the other (each runs its ngspice decks on OTADIA_SIM_JOBS threads, from
# the affinity mask); only the wall time shrinks.
BV := $(BUILD)/views
LIB_TT := otadia_tt_1p20V_25C.lib
LIB_SS := otadia_ss_1p08V_125C.lib
LIB_SSM40 := otadia_ss_1p08V_m40C.lib
LIB_FF := otadia_ff_1p32V_m40C.lib
LIB_CORNERS := tt ss ssm40 ff
# Every corner's Liberty, the typical first (sim/views.py reads each one's
# corner from its header): the one list the views and views-update use.
LIBS := $(LIB_TT) $(LIB_SS) $(LIB_SSM40) $(LIB_FF)
SYMS := $(sort $(wildcard cells/*/*.sym))
views: $(BV)/.stamp
$(addprefix $(BV)/,$(LIBS)) &: $(PEX_STAMP) sim/characterize.py sim/power_char.py sim/ff_char.py sim/twopascl.py $(CELL_DECLS)
	@mkdir -p $(BV)
	@pids=""; for k in $(LIB_CORNERS); do \
	  checks/timed.sh liberty_$$k python3 sim/characterize.py --pex $(PEX) --cells $(BUILD)/cells --corner $$k --out $(BV) & pids="$$pids $$!"; done; \
	  rc=0; for p in $$pids; do wait $$p || rc=1; done; exit $$rc
$(BV)/.stamp: $(addprefix $(BV)/,$(LIBS)) $(PEX_STAMP) $(OTADIA) sim/views.py sim/kit_cells.py sim/cell_reports.py $(CELL_DECLS)
	@mkdir -p $(BV)
	@checks/timed.sh lef bash -c '$(OTADIA) lef -o $(BV)/otadia.lef $(SYMS) 2>&1 | grep -v INFO; test $${PIPESTATUS[0]} -eq 0'
	@rm -rf $(BV)/datasheets  # a removed cell leaves no stale datasheet behind
	@checks/timed.sh views python3 sim/views.py --libs $(addprefix $(BV)/,$(LIBS)) --cells $(BUILD)/cells \
	  --verilog $(BV)/otadia.v --datasheets $(BV)/datasheets --img $(BV)/img
	@touch $@

views-update: views
	@mkdir -p views/datasheets
	@cp $(BV)/otadia.lef $(addprefix $(BV)/,$(LIBS)) $(BV)/otadia.v views/
	@rm -f views/otadia_ss_1p20V_125C.lib  # the 1.2 V slow corner before issue 14
	@rm -f views/datasheets/*.md && cp $(BV)/datasheets/*.md views/datasheets/
	@echo "views/ updated from $(BV)"

# Time-step convergence of the Liberty tables (a command, not in make test:
# fine-step runs cost minutes): a few points of INV_X1 and NAND2_X1 at each
# corner against single-load runs capped at a quarter of the finest step
# everywhere, every value within 1 %.
.PHONY: liberty-converged
liberty-converged: pex
	@for k in $(LIB_CORNERS); do python3 sim/characterize.py --pex $(PEX) --cells $(BUILD)/cells --corner $$k --converged || exit 1; done

# The block (issue 6): OpenROAD from flow/block.v with the fresh views, the
# routed DEF merged with the cells' GDS, and its LVS reference built from the
# Verilog and the hand CDLs.
BB := $(BUILD)/block
TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
RCX := $(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
block: $(BB)/.stamp
$(BB)/.stamp: $(BV)/.stamp template/row.tmpl flow/block.v flow/design.tcl flow/merge.py flow/block_spice.py flow/netlist.py $(wildcard cells/*/*.cdl)
	@mkdir -p $(BB) && rm -f $(BB)/otadia_block.* $(BB)/openroad.log
	@checks/timed.sh openroad env OTADIA_TECH_LEF=$(TECH_LEF) OTADIA_LEF=$(BV)/otadia.lef OTADIA_LIB=$(BV)/$(LIB_TT) OTADIA_NETLIST=flow/block.v \
	  OTADIA_TOP=otadia_block OTADIA_CORE="4 96" OTADIA_DENSITY=0.7 \
	  OTADIA_RCX=$(RCX) OTADIA_OUT=$(BB) openroad -exit -no_init flow/design.tcl > $(BB)/openroad.log 2>&1 \
	  || { tail -20 $(BB)/openroad.log; echo "block: OpenROAD failed (log: $(BB)/openroad.log)"; exit 1; }
	@grep -q "^otadia_block: done" $(BB)/openroad.log || { tail -20 $(BB)/openroad.log; echo "block: OpenROAD stopped early (a Tcl error exits 0)"; exit 1; }
	@grep "^otadia_block" $(BB)/openroad.log | sort -u
	@checks/timed.sh merge klayout -zz -r flow/merge.py -rd def=$(BB)/otadia_block.def -rd lef=$(BV)/otadia.lef -rd cells=$(BUILD)/cells \
	  -rd out=$(BB)/otadia_block.gds -rd lvs_out=$(BB)/otadia_block_lvs.gds
	@python3 flow/block_spice.py flow/block.v cells $(BB)/otadia_block.cdl
	@touch $@

# The committed short reports (figures printed by the benches, never typed).
SIM := python3 sim/twopascl.py
reports: pex
	@mkdir -p reports
	@$(SIM) energy --pex $(PEX) --out reports/energy.md --plot $(BUILD)/sim/energy.png
	@{ $(foreach c,$(SIM_CORNERS),$(SIM) fmax --pex $(PEX) $(call corner_args,$(c)) &&) true; } > reports/fmax.txt.tmp
	@mv reports/fmax.txt.tmp reports/fmax.txt

# ---- checks -------------------------------------------------------------
SIM_CORNERS := tt27 ss125 ss27
CHECKS := unit_tests pcell_wrapper sweep_drc sweep_lvs fault_drc_narrow fault_lvs_nocont \
  cells_drc_contexts cells_drc_array $(addprefix lvs_,$(CELL_NAMES)) fault_inv_diode_lvs area_table \
  $(addprefix chain_,$(SIM_CORNERS)) $(foreach c,$(LOGIC_CELLS),$(addprefix tt_$(c)_,$(SIM_CORNERS))) fault_chain_vphib_open fmax energy \
  views_equal lef_vs_layout fault_lef_pin_moved lef_openroad liberty_sta \
  $(addprefix resim_,$(TIMED_CELLS)) fault_lib_delay_halved logic_tt logic_ss \
  block_drc block_lvs block_power block_sta block_sim kit_xor \
  fault_kit_copy fault_block_lvs fault_block_sim fault_block_power fault_verilog_function fault_block_spef fault_views_edited fault_liberty_warning fault_openroad_liberty_warning fault_m1_space fault_nand2_swap_lvs fault_nand2_swap_resim fault_truth_function
RUN := checks/run_check.sh
include sim/sim.mk
include checks/fuzz.mk
include flow/flow.mk
include sim/switch.mk
include sim/dff.mk
include sim/drive.mk
include sim/cell_reports.mk
include sim/clocked.mk
include sim/corners.mk
include checks/xor_faults.mk
include flow/design.mk
include flow/mult.mk
include sim/power.mk

test:
	@mkdir -p $(BUILD)/timing && date +%s.%N > $(BUILD)/timing/test_start  # checks/summary.sh: the total and the characterization's share
	@$(MAKE) engine
	@rm -rf $(BUILD)/results $(BUILD)/reports
	@$(MAKE) -j $(JOBS) -k $(addprefix check-,$(CHECKS)); true
	@checks/summary.sh $(CHECKS)

check-unit_tests:
	@$(RUN) unit_tests ctest --test-dir $(ENGINE) --output-on-failure

check-pcell_wrapper:
	@$(RUN) pcell_wrapper env KLAYOUT_PATH=$(KLAYOUT_PATH_OTADIA) klayout -zz -r checks/pcell_wrapper.py \
	  -rd otadia_cli=$(CURDIR)/$(OTADIA) -rd out=$(BUILD)/checks/pcell

check-sweep_drc: primitives
	@$(RUN) sweep_drc checks/kit_drc.py $(BUILD)/sweep/sweep.gds $(BUILD)/checks/sweep_drc

check-sweep_lvs: primitives
	@$(RUN) sweep_lvs checks/kit_lvs.py $(BUILD)/sweep/sweep.gds $(BUILD)/sweep/sweep.cdl $(BUILD)/checks/sweep_lvs --topcell SWEEP

# Planted faults: damaged copies that the checks above must catch.
check-fault_drc_narrow:
	@$(RUN) fault_drc_narrow bash -c 'klayout -zz -r checks/primitive_sweep.py -rd out=$(BUILD)/faults/narrow -rd damage=narrow && \
	  checks/kit_drc.py $(BUILD)/faults/narrow/sweep.gds $(BUILD)/checks/fault_drc_narrow --expect-fail'

check-fault_lvs_nocont:
	@$(RUN) fault_lvs_nocont bash -c 'klayout -zz -r checks/primitive_sweep.py -rd out=$(BUILD)/faults/nocont -rd damage=nocont && \
	  checks/kit_lvs.py $(BUILD)/faults/nocont/sweep.gds $(BUILD)/faults/nocont/sweep.cdl $(BUILD)/checks/fault_lvs_nocont --topcell SWEEP --expect-fail'

check-cells_drc_contexts: arrays
	@$(RUN) cells_drc_contexts checks/kit_drc.py $(BUILD)/arrays/contexts.gds $(BUILD)/checks/cells_drc_contexts

check-cells_drc_array: arrays
	@$(RUN) cells_drc_array checks/kit_drc.py $(BUILD)/arrays/array.gds $(BUILD)/checks/cells_drc_array

check-lvs_%: arrays
	@$(RUN) lvs_$* checks/kit_lvs.py $(BUILD)/arrays/lvs/$*.gds $(BUILD)/arrays/lvs/$*.cdl $(BUILD)/checks/lvs_$* \
	  --topcell LVS_$(shell echo $* | tr a-z A-Z)

# Planted fault: the INV with its D1 diode's gate contact removed must fail LVS.
FAULT_INV := $(BUILD)/faults/inv_diode
check-fault_inv_diode_lvs: cells
	@$(RUN) fault_inv_diode_lvs bash -c 'rm -rf $(FAULT_INV) && mkdir -p $(FAULT_INV)/cells && \
	  cp $(BUILD)/cells/tap.gds $(FAULT_INV)/cells/ && \
	  klayout -zz -r checks/damage_cell.py -rd in=$(BUILD)/cells/inv_x1.gds -rd out=$(FAULT_INV)/cells/inv_x1.gds -rd damage=diode_cont && \
	  klayout -zz -r checks/cell_arrays.py -rd cells=$(FAULT_INV)/cells -rd out=$(FAULT_INV)/arrays && \
	  checks/kit_lvs.py $(FAULT_INV)/arrays/lvs/inv_x1.gds $(FAULT_INV)/arrays/lvs/inv_x1.cdl $(FAULT_INV)/lvs --topcell LVS_INV_X1 --expect-fail'

# The 2PASCL benches (sim/twopascl.py) on the extracted cells: tt27 is
# mos_tt at 27 C, ss125 and ss27 mos_ss at 125 C and 27 C.
corner_args = --corner mos_$(shell echo $(1) | sed 's/[0-9]*$$//') --temp $(shell echo $(1) | sed 's/^[a-z]*//')
check-chain_%: pex
	@$(RUN) chain_$* $(SIM) chain --pex $(PEX) $(call corner_args,$*)

# The truth-table bench of every combinational cell: tt_<cell>_<corner>
# (e.g. tt_nand2_x1_ss27; sim/twopascl.py truth).
define TT_RULE
check-tt_$(1)_$(2): pex
	@$$(RUN) tt_$(1)_$(2) $$(SIM) truth --pex $$(PEX) --cell $(1) $$(call corner_args,$(2))
endef
$(foreach c,$(LOGIC_CELLS),$(foreach k,$(SIM_CORNERS),$(eval $(call TT_RULE,$(c),$(k)))))

# Planted fault: NAND2_X1 declared as an AND2 in a copy of its declaration;
# the truth-table bench must report the wrong logic.
check-fault_truth_function: pex
	@$(RUN) fault_truth_function bash -c 'rm -rf $(FK)/truth && mkdir -p $(FK)/truth/nand2_x1 && \
	  cp cells/nand2_x1/nand2_x1.sym $(FK)/truth/nand2_x1/ && \
	  sed "s/Y = \"!(A&B)\"/Y = \"A\&B\"/" cells/nand2_x1/nand2_x1.toml > $(FK)/truth/nand2_x1/nand2_x1.toml && \
	  ! cmp -s cells/nand2_x1/nand2_x1.toml $(FK)/truth/nand2_x1/nand2_x1.toml && \
	  checks/expect_fail.sh $(SIM) truth --pex $(PEX) --cell nand2_x1 --sym $(FK)/truth --corner mos_tt --temp 27'

# Planted fault: an INV whose D2 no longer reaches VPHIB (its Via1s on the
# rail removed) must give the chain the wrong logic.
FAULT_OPEN := $(BUILD)/faults/vphib_open
check-fault_chain_vphib_open: cells
	@$(RUN) fault_chain_vphib_open bash -c 'rm -rf $(FAULT_OPEN) && mkdir -p $(FAULT_OPEN) && \
	  klayout -zz -r checks/damage_cell.py -rd in=$(BUILD)/cells/inv_x1.gds -rd out=$(FAULT_OPEN)/inv_x1.gds -rd damage=vphib_open && \
	  python3 sim/pex.py $(FAULT_OPEN)/inv_x1.gds INV_X1 $(FAULT_OPEN)/INV_X1.spice && \
	  checks/expect_fail.sh $(SIM) chain --pex $(FAULT_OPEN)'

# Highest transition frequency with the right logic, per corner (a report).
check-fmax: pex
	@$(RUN) fmax bash -c 'mkdir -p $(BUILD)/reports && set -o pipefail && \
	  { $(foreach c,$(SIM_CORNERS),$(SIM) fmax --pex $(PEX) $(call corner_args,$(c)) &&) true; } | tee $(BUILD)/reports/fmax.txt'

check-energy: pex engine
	@$(RUN) energy $(SIM) energy --pex $(PEX) --out $(BUILD)/reports/energy.md --plot $(BUILD)/sim/energy.png

# ---- views (issue 5): the committed views/ against fresh ones, and each view
# against the layout or a new simulation.
check-views_equal: views
	@$(RUN) views_equal checks/views_equal.sh views $(BV)

# A committed view edited by hand (its first delay value changed): views_equal must fail.
check-fault_views_edited: views
	@$(RUN) fault_views_edited bash -c 'rm -rf $(FK)/views && mkdir -p $(FK) && cp -r views $(FK)/views && \
	  sed -i "0,/values (\"0\./s//values (\"9./" $(FK)/views/$(LIB_TT) && \
	  ! cmp -s views/$(LIB_TT) $(FK)/views/$(LIB_TT) && checks/expect_fail.sh checks/views_equal.sh $(FK)/views $(BV)'

# A Liberty whose functions name a pin that does not exist: liberty_sta must fail.
check-fault_liberty_warning:
	@$(RUN) fault_liberty_warning bash -c 'mkdir -p $(FK)/lib_warn && \
	  sed "s/function : \"!A\";/function : \"!Q\";/" views/$(LIB_TT) > $(FK)/lib_warn/$(LIB_TT) && \
	  ! cmp -s views/$(LIB_TT) $(FK)/lib_warn/$(LIB_TT) && checks/expect_fail.sh checks/liberty_sta.sh $(FK)/lib_warn/$(LIB_TT)'

check-lef_vs_layout: cells
	@$(RUN) lef_vs_layout klayout -zz -r checks/lef_vs_layout.py -rd lef=views/otadia.lef -rd cells=$(BUILD)/cells

check-fault_lef_pin_moved: cells
	@$(RUN) fault_lef_pin_moved bash -c 'mkdir -p $(BUILD)/faults/lef && python3 checks/damage_lef.py views/otadia.lef $(BUILD)/faults/lef/otadia.lef && \
	  checks/expect_fail.sh klayout -zz -r checks/lef_vs_layout.py -rd lef=$(BUILD)/faults/lef/otadia.lef -rd cells=$(BUILD)/cells'

check-lef_openroad:
	@$(RUN) lef_openroad env OTADIA_LEF=views/otadia.lef OTADIA_LIBS="$(addprefix views/,$(LIBS))" openroad -exit -no_init checks/openroad_read_lef.tcl

# A Liberty whose capacitive_load_unit is not ff or pf (OpenROAD warns and reads
# on; the damage of fault_liberty_warning, a function naming no pin, crashes
# OpenROAD's reader instead): lef_openroad must fail.
check-fault_openroad_liberty_warning:
	@$(RUN) fault_openroad_liberty_warning bash -c 'mkdir -p $(FK)/or_lib_warn && \
	  sed "s/capacitive_load_unit (1, pf);/capacitive_load_unit (1, pq);/" views/$(LIB_TT) > $(FK)/or_lib_warn/$(LIB_TT) && \
	  ! cmp -s views/$(LIB_TT) $(FK)/or_lib_warn/$(LIB_TT) && \
	  checks/expect_fail.sh env OTADIA_LEF=views/otadia.lef OTADIA_LIBS=$(FK)/or_lib_warn/$(LIB_TT) openroad -exit -no_init checks/openroad_read_lef.tcl'

# OpenSTA must read every Liberty file without a single warning.
check-liberty_sta:
	@$(RUN) liberty_sta checks/liberty_sta.sh $(addprefix views/,$(LIBS))

# One arc per cell re-simulated at every corner, against that corner's Liberty.
check-resim_%: pex
	@$(RUN) resim_$* bash -c 'ok=0; for l in $(LIBS); do python3 sim/resim.py --lib views/$$l --pex $(PEX) --cells $(BUILD)/cells --cell $* || ok=1; done; exit $$ok'

check-fault_lib_delay_halved: pex
	@$(RUN) fault_lib_delay_halved bash -c 'mkdir -p $(BUILD)/faults/lib && \
	  python3 checks/damage_liberty.py views/$(LIB_TT) $(BUILD)/faults/lib/$(LIB_TT) INV_X1 && \
	  checks/expect_fail.sh python3 sim/resim.py --lib $(BUILD)/faults/lib/$(LIB_TT) --pex $(PEX) --cells $(BUILD)/cells --cell INV_X1'

check-logic_%: pex
	@$(RUN) logic_$* python3 sim/logic_check.py --verilog views/otadia.v --pex $(PEX) --cells $(BUILD)/cells --corner $*

# ---- the block (issue 6) ----------------------------------------------------
check-block_drc: block
	@$(RUN) block_drc checks/kit_drc.py $(BB)/otadia_block.gds $(BUILD)/checks/block_drc --threads 1

check-block_lvs: block
	@$(RUN) block_lvs checks/kit_lvs.py $(BB)/otadia_block_lvs.gds $(BB)/otadia_block.cdl $(BUILD)/checks/block_lvs --topcell otadia_block

# check_power_grid stops the flow on a fault; each net must also say so.
check-block_power: block
	@$(RUN) block_power bash -c 'for n in VPHI VPHIB VSS VDD; do grep -F "All shapes on net $$n are connected" $(BB)/openroad.log || exit 1; done'

STA_BLOCK = OTADIA_LIB=$(BV)/$(LIB_TT) OTADIA_NETLIST=$(BB)/otadia_block.v OTADIA_SPEF=$(1) sta -no_init -exit flow/sta.tcl > $(2) 2>&1
check-block_sta: block
	@$(RUN) block_sta bash -c '$(call STA_BLOCK,$(BB)/otadia_block.spef,$(BB)/sta.rpt); cat $(BB)/sta.rpt; flow/sta_verdict.sh $(BB)/sta.rpt && \
	  mkdir -p $(BUILD)/reports && awk "/data arrival time/ {print \"block_sta: longest path (typical Liberty, SPEF): \" \$$1 \" ns\"; exit}" $(BB)/sta.rpt > $(BUILD)/reports/block_sta.txt'

# The block's SPEF without one net's parasitics: the STA verdict must fail.
check-fault_block_spef: block
	@$(RUN) fault_block_spef bash -c 'mkdir -p $(FK)/spef && \
	  awk "BEGIN{d=0} /^\*D_NET/ && !done {d=1} d && /^\*END/ {d=0; done=1; next} !d" $(BB)/otadia_block.spef > $(FK)/spef/otadia_block.spef && \
	  ! cmp -s $(BB)/otadia_block.spef $(FK)/spef/otadia_block.spef && \
	  { $(call STA_BLOCK,$(FK)/spef/otadia_block.spef,$(FK)/spef/sta.rpt); true; } && checks/expect_fail.sh flow/sta_verdict.sh $(FK)/spef/sta.rpt'

BLOCK_SIM = iverilog -gspecify -o $(1)/tb.vvp flow/block_tb.v $(2) views/otadia.v && vvp -n $(1)/tb.vvp | tee $(1)/tb.log && grep -q "all 8 vectors right" $(1)/tb.log
check-block_sim: block
	@$(RUN) block_sim bash -c 'mkdir -p $(BB)/sim && $(call BLOCK_SIM,$(BB)/sim,$(BB)/otadia_block.v)'

check-kit_xor: cells
	@$(RUN) kit_xor klayout -zz -r checks/kit_xor.py -rd cells=$(BUILD)/cells

# ---- CI that damages copies: each prints "caught" or "MISSED" ---------------
FK := $(BUILD)/faults
check-fault_kit_copy: cells
	@$(RUN) fault_kit_copy bash -c 'klayout -zz -r checks/make_kit_copy.py -rd out=$(FK)/kitcopy/cells && \
	  checks/expect_fail.sh klayout -zz -r checks/kit_xor.py -rd cells=$(FK)/kitcopy/cells'

# The block's LVS reference built from a Verilog with one connection moved
# (u_inv5 reads a instead of y_nand) must not match the layout.
check-fault_block_lvs: block
	@$(RUN) fault_block_lvs bash -c 'mkdir -p $(FK)/block && sed "s/u_inv5  (.A(y_nand)/u_inv5  (.A(a)/" flow/block.v > $(FK)/block/block.v && \
	  ! cmp -s flow/block.v $(FK)/block/block.v && python3 flow/block_spice.py $(FK)/block/block.v cells $(FK)/block/block.cdl && \
	  checks/kit_lvs.py $(BB)/otadia_block_lvs.gds $(FK)/block/block.cdl $(FK)/block/lvs --topcell otadia_block --expect-fail'

# The routed netlist with the same connection moved must fail the Icarus test.
check-fault_block_sim: block
	@$(RUN) fault_block_sim bash -c 'mkdir -p $(FK)/block_sim && \
	  sed "/u_inv5/,/;/s/.A(y_nand)/.A(a)/" $(BB)/otadia_block.v > $(FK)/block_sim/otadia_block.v && \
	  ! cmp -s $(BB)/otadia_block.v $(FK)/block_sim/otadia_block.v && \
	  checks/expect_fail.sh bash -c "$(call BLOCK_SIM,$(FK)/block_sim,$(FK)/block_sim/otadia_block.v) && exit 0 || exit 1"'

# The routed block without its VSS Metal2 rails: check_power_grid must fail
# (openroad exits 0 on a Tcl error, so the verdict is read from its log).
check-fault_block_power: block
	@$(RUN) fault_block_power bash -c 'mkdir -p $(FK) && OTADIA_TECH_LEF=$(TECH_LEF) OTADIA_LEF=$(BV)/otadia.lef OTADIA_DEF=$(BB)/otadia_block.def \
	  openroad -exit -no_init flow/power_fault.tcl > $(FK)/power_fault.log 2>&1; tail -3 $(FK)/power_fault.log; \
	  if grep -q "Check connectivity failed on VSS" $(FK)/power_fault.log; then echo caught; else echo MISSED; exit 1; fi'

# INV_X1's Verilog model made a buffer: the Verilog-vs-ngspice check must fail.
check-fault_verilog_function: pex
	@$(RUN) fault_verilog_function bash -c 'mkdir -p $(FK)/verilog && \
	  sed "/^module INV_X1/,/^endmodule/s/assign Y = ~A;/assign Y = A;/" views/otadia.v > $(FK)/verilog/otadia.v && \
	  ! cmp -s views/otadia.v $(FK)/verilog/otadia.v && \
	  checks/expect_fail.sh python3 sim/logic_check.py --verilog $(FK)/verilog/otadia.v --pex $(PEX) --cells $(BUILD)/cells --corner tt'

# A Metal1 spacing cut below M1.b in a copy of INV_X1: the kit DRC must report M1.b.
check-fault_m1_space: cells
	@$(RUN) fault_m1_space bash -c 'set -o pipefail; F=$(FK)/m1_space; rm -rf $$F && mkdir -p $$F/cells && cp $(BUILD)/cells/tap.gds $$F/cells/ && \
	  klayout -zz -r checks/damage_cell.py -rd in=$(BUILD)/cells/inv_x1.gds -rd out=$$F/cells/inv_x1.gds -rd damage=m1_space && \
	  klayout -zz -r checks/cell_arrays.py -rd cells=$$F/cells -rd out=$$F/arrays && \
	  checks/kit_drc.py $$F/arrays/contexts.gds $$F/drc --expect-fail | tee $$F/drc.txt && grep -q "^  M1\.b: " $$F/drc.txt'

# NAND2_X1 with its A and B labels swapped (the stack order no longer that of
# its CDL): the kit LVS must fail (its strict port check does it: the device
# comparison itself maps A to B), and the re-simulated A arc must leave its
# Liberty value (A next to Y is faster than B next to X).
SWAP := $(FK)/swap_inputs
$(SWAP)/.stamp: $(CELLS_STAMP) checks/damage_cell.py
	@rm -rf $(SWAP) && mkdir -p $(SWAP)/cells $(SWAP)/pex && cp $(BUILD)/cells/tap.gds $(BUILD)/cells/inv_x1.gds $(SWAP)/cells/
	@klayout -zz -r checks/damage_cell.py -rd in=$(BUILD)/cells/nand2_x1.gds -rd out=$(SWAP)/cells/nand2_x1.gds -rd damage=swap_inputs
	@touch $@
check-fault_nand2_swap_lvs: $(SWAP)/.stamp
	@$(RUN) fault_nand2_swap_lvs bash -c 'klayout -zz -r checks/cell_arrays.py -rd cells=$(SWAP)/cells -rd out=$(SWAP)/arrays && \
	  checks/kit_lvs.py $(SWAP)/arrays/lvs/nand2_x1.gds $(SWAP)/arrays/lvs/nand2_x1.cdl $(SWAP)/lvs --topcell LVS_NAND2_X1 --expect-fail'
check-fault_nand2_swap_resim: $(SWAP)/.stamp
	@$(RUN) fault_nand2_swap_resim bash -c 'python3 sim/pex.py $(SWAP)/cells/nand2_x1.gds NAND2_X1 $(SWAP)/pex/NAND2_X1.spice && \
	  checks/expect_fail.sh python3 sim/resim.py --lib views/$(LIB_TT) --pex $(SWAP)/pex --cells $(BUILD)/cells --cell NAND2_X1'

check-area_table: cells
	@$(RUN) area_table bash -c 'mkdir -p $(BUILD)/reports && klayout -zz -r checks/area_table.py -rd cells=$(BUILD)/cells -rd out=$(BUILD)/reports/area.txt'

clean:
	rm -rf $(BUILD)
