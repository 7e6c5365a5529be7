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

.PHONY: all engine primitives test clean tools
all: engine primitives

tools: $(BUILD)/.tools-ok
$(BUILD)/.tools-ok: checks/ensure_tools.sh
	@checks/ensure_tools.sh

engine: tools
	@cmake -S engine -B $(ENGINE) -DCMAKE_BUILD_TYPE=Release >/dev/null
	@cmake --build $(ENGINE) -j $(JOBS) 2>&1 | grep -E "error|warning|Error" || true
	@test -x $(OTADIA) -a -f $(LIB) || { echo "engine build failed"; exit 1; }

# The primitive sweep: 25 PCell instances in one GDS plus its reference netlist.
primitives: engine $(BUILD)/sweep/sweep.gds
$(BUILD)/sweep/sweep.gds: checks/primitive_sweep.py $(LIB)
	@klayout -zz -r checks/primitive_sweep.py -rd out=$(BUILD)/sweep

# ---- checks -------------------------------------------------------------
CHECKS := unit_tests pcell_wrapper sweep_drc sweep_lvs fault_drc_narrow fault_lvs_nocont
RUN := checks/run_check.sh

test: engine
	@rm -rf $(BUILD)/results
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

clean:
	rm -rf $(BUILD)
