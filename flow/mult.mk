# Issue 13: the acceptance block, the 4 x 4 array multiplier (flow/mult4.v:
# 16 AND2_X1, 4 HA_X1, 8 FA_X1, 8 DFF_X1 on the product) behind one
# HEADER_X4 and one FOOTER_X4, through the flow of `make design`
# (flow/design.sh with GATED=1: the switches in an always-on row, the gated
# rows on VVPHI/VVPHIB; LAYOUT_ONLY=1: each verdict below is its own check).
# Included by the Makefile after flow/design.mk.
#
# FA_X1 is not a library cell yet (docs/pending): until FA_X1 and DFF_X1
# both have a folder in cells/, the mult checks (the layout's and the
# transistor-level ones below) are not in CHECKS (`make mult_status` says
# which is missing); they join by themselves when the cells land.
# Every input can be overridden (MULT_V, MULT_LEF, MULT_LIB, MULT_CDL,
# MULT_GDS, MULT_MODELS, MULT_OUT) to try the flow on another netlist.
MULT_TOP := otadia_mult4
MULT_V ?= flow/mult4.v
MULT_TB ?= flow/mult4_tb.v
MULT_UTIL ?= 0.7
MULT_OUT ?= $(BUILD)/mult
MULT_LEF ?= $(BV)/otadia.lef
MULT_LIB ?= $(BV)/$(LIB_TT)
MULT_CDL ?= cells
MULT_GDS ?= $(BUILD)/cells
MULT_MODELS ?= views/otadia.v
MULT_NEEDS := fa_x1 dff_x1
MULT_MISSING := $(filter-out $(CELL_NAMES),$(MULT_NEEDS))

.PHONY: mult mult_status
mult_status:
	@if [ -n "$(MULT_MISSING)" ]; then echo "mult: waiting for $(MULT_MISSING) in cells/ (the mult checks are not in CHECKS yet)"; \
	  else echo "mult: every cell present; checks: $(MULT_CHECKS)"; fi

# The layout: OpenROAD, merge, LVS reference. Its verdicts are the checks'
# (this step fails only when a tool cannot start).
mult: $(MULT_OUT)/.stamp
$(MULT_OUT)/.stamp: $(MULT_V) $(DESIGN_FILES) flow/mult.mk $(wildcard cells/*/*.cdl) $(if $(filter $(BV)/%,$(MULT_LEF)),$(BV)/.stamp)
	@rm -rf $(MULT_OUT) && mkdir -p $(MULT_OUT)
	@checks/timed.sh mult_layout bash -c 'TECH_LEF=$(TECH_LEF) LEF=$(MULT_LEF) LIB=$(MULT_LIB) RCX=$(RCX) MODELS=$(MULT_MODELS) \
	  CELLS_GDS=$(MULT_GDS) CDL=$(MULT_CDL) LIBRARY=otadia DESIGN=$(MULT_V) TOP=$(MULT_TOP) OUT=$(MULT_OUT) UTIL=$(MULT_UTIL) \
	  GATED=1 LAYOUT_ONLY=1 flow/design.sh > $(MULT_OUT)/design.log 2>&1; echo $$? > $(MULT_OUT)/design.rc'
	@cat $(MULT_OUT)/design.log
	@touch $@

MR := $(MULT_OUT)/$(MULT_TOP)
check-mult_drc: $(MULT_OUT)/.stamp
	@$(RUN) mult_drc checks/kit_drc.py $(MR).gds $(BUILD)/checks/mult_drc --threads 1

check-mult_lvs: $(MULT_OUT)/.stamp
	@$(RUN) mult_lvs checks/kit_lvs.py $(MR)_lvs.gds $(MR).cdl $(BUILD)/checks/mult_lvs --topcell $(MULT_TOP)

# check_power_grid of every supply, true and virtual (a fault stops the
# OpenROAD script; each net must also say so).
check-mult_power: $(MULT_OUT)/.stamp
	@$(RUN) mult_power bash -c 'grep -q "^$(MULT_TOP): routed" $(MULT_OUT)/openroad.log && \
	  for n in VPHI VPHIB VVPHI VVPHIB VSS VDD; do grep -F "All shapes on net $$n are connected" $(MULT_OUT)/openroad.log || exit 1; done'

check-mult_sta: $(MULT_OUT)/.stamp
	@$(RUN) mult_sta bash -c 'OTADIA_LIB=$(MULT_LIB) OTADIA_NETLIST=$(MR).v OTADIA_SPEF=$(MR).spef OTADIA_TOP=$(MULT_TOP) \
	  sta -no_init -exit flow/sta.tcl > $(MULT_OUT)/sta.rpt 2>&1; flow/sta_verdict.sh $(MULT_OUT)/sta.rpt && \
	  awk "/data arrival time/ {print \"mult_sta: longest path (typical Liberty, SPEF): \" \$$1 \" ns\"; exit}" $(MULT_OUT)/sta.rpt'

# All 256 products through the flip-flops, on the routed netlist.
check-mult_sim: $(MULT_OUT)/.stamp
	@$(RUN) mult_sim flow/icarus_tb.sh $(MULT_TB) $(MR).v $(MULT_MODELS) $(MULT_OUT)/icarus

# Planted: one connection moved (u_r5's A reads s3_1 instead of s3_2, the
# final ripple row): the LVS reference built from it must not match the
# layout, and the Icarus test on the routed netlist must fail.
MULT_MOVE := sed "/u_r5 /,/;/s/\.A(s3_2)/.A(s3_1)/"
check-fault_mult_lvs: $(MULT_OUT)/.stamp
	@$(RUN) fault_mult_lvs bash -c 'mkdir -p $(FK)/mult_lvs && $(MULT_MOVE) $(MR).v > $(FK)/mult_lvs/m.v && \
	  ! cmp -s $(MR).v $(FK)/mult_lvs/m.v && { diff $(MR).v $(FK)/mult_lvs/m.v || true; } && \
	  python3 flow/block_spice.py $(FK)/mult_lvs/m.v $(MULT_CDL) $(FK)/mult_lvs/m.cdl --gated VPHI=VVPHI,VPHIB=VVPHIB && \
	  checks/kit_lvs.py $(MR)_lvs.gds $(FK)/mult_lvs/m.cdl $(FK)/mult_lvs/lvs --topcell $(MULT_TOP) --expect-fail'
check-fault_mult_sim: $(MULT_OUT)/.stamp
	@$(RUN) fault_mult_sim bash -c 'mkdir -p $(FK)/mult_sim && $(MULT_MOVE) $(MR).v > $(FK)/mult_sim/m.v && \
	  ! cmp -s $(MR).v $(FK)/mult_sim/m.v && { diff $(MR).v $(FK)/mult_sim/m.v || true; } && \
	  checks/expect_fail.sh flow/icarus_tb.sh $(MULT_TB) $(FK)/mult_sim/m.v $(MULT_MODELS) $(FK)/mult_sim/icarus'

# Planted: the routed multiplier without VVPHI's Metal3 (the wire from the
# strap onto the header's pin): check_power_grid -net VVPHI must fail.
check-fault_mult_power: $(MULT_OUT)/.stamp
	@$(RUN) fault_mult_power bash -c 'mkdir -p $(FK) && OTADIA_TECH_LEF=$(TECH_LEF) OTADIA_LEF=$(MULT_LEF) OTADIA_DEF=$(MR).def \
	  OTADIA_FAULT_NET=VVPHI OTADIA_FAULT_LAYER=Metal3 openroad -exit -no_init flow/power_fault.tcl > $(FK)/mult_power.log 2>&1; \
	  grep -E "power_fault|PSM-00(39|69)" $(FK)/mult_power.log | head -5; \
	  if grep -q "Check connectivity failed on VVPHI" $(FK)/mult_power.log; then echo caught; else echo MISSED; exit 1; fi'

# ---- the multiplier after extraction, at transistor level (issue 13 item 3) ----------
# sim/block_tran.py on the routed multiplier: the extracted cells, the SPEF's
# RC of every signal net, the gated domain (every cell but the switches on
# VVPHI/VVPHIB, nodes fed only through the extracted HEADER_X4/FOOTER_X4),
# sleep = 0 and sleepb = 1 held, the flip-flops' clk (DFF_X1 captures at the
# falling edge, cells/dff_x1/dff_x1.toml) at every evaluation peak, the
# products read at q one clock after the capture at the last peak of each
# vector, expected products from Icarus on the routed netlist. Each vector is
# held for MULT_K clocks (a multicycle capture: the array is deeper than the
# cells' logic depth per evaluation phase, reports/logic_depth.md); MULT_K is
# the smallest that gives the right products at mos_tt 27 C and mos_ss 27 C
# (reports/mult_energy.md prints the runs that find it). --rshunt 1e12: the
# flip-flops' latch loops leave ngspice's operating point at NaN without it.
# Vectors: tests/cases/mult/carry16.vec (16: 0*0 -> 15*15 and back, the
# final row's ripples) finds MULT_K (`make mult-report`); CI runs the stated
# subset tests/cases/mult/ci7.vec (7 of them: the longest carry path both
# ways and the two transitions that settle last) at both corners, and `make
# signoff` the 16 and all 256 products at both corners and the CMOS block
# (each clock of the whole multiplier is seconds of ngspice: the 16 at both
# corners do not fit the CI budget, see the README).
MULT_K ?= 4
MULT_FREQ ?= 50e6
MULT_VEC := tests/cases/mult/carry16.vec
MULT_VEC_CI := tests/cases/mult/ci7.vec
MT := $(BUILD)/mult_tran
MULT_TRAN = python3 sim/block_tran.py run --netlist $(MR).v --spef $(MR).spef --models $(MULT_MODELS) \
  --pex $(PEX) --gds $(MULT_GDS) --well VPHI --style 2pascl --gated VPHI=VVPHI,VPHIB=VVPHIB \
  --clock clk:falling --hold sleep=0,sleepb=1 --rshunt 1e12 --freq $(MULT_FREQ)

# The same multiplier from the kit's CMOS cells (flow/mult4_kit.v: sg13g2_and2_1,
# HA = sg13g2_xor2_1 + sg13g2_and2_1, FA = two sg13g2_xor2_1 + sg13g2_and2_1 +
# sg13g2_a21o_1, sg13g2_dfrbp_1) through the same flow (`make design
# LIBRARY=kit`: DRC, LVS, power grid, STA, its 256 products in Icarus) and
# the same bench at 1.2 V DC (clk's rising edge at the same instants).
MKIT := $(BUILD)/mult_kit
MKIT_UTIL := 0.5
$(MKIT)/.stamp: flow/mult4_kit.v flow/mult4_kit_tb.v $(DESIGN_FILES)
	@rm -rf $(MKIT) && mkdir -p $(MKIT)
	@checks/timed.sh mult_kit bash -c '$(DESIGN_ENV_kit) DESIGN=flow/mult4_kit.v TOP=otadia_mult4_kit OUT=$(MKIT) \
	  UTIL=$(MKIT_UTIL) TB=flow/mult4_kit_tb.v flow/design.sh > $(MKIT)/design.log 2>&1; echo $$? > $(MKIT)/design.rc'
	@touch $@
CMOS_MULT_TRAN = python3 sim/block_tran.py run --netlist $(MKIT)/otadia_mult4_kit.v --spef $(MKIT)/otadia_mult4_kit.spef \
  --models $(KIT_MODELS) --pex $(PEX) --gds $(KIT_GDS) --well VDD --style cmos --clock clk:rising --rshunt 1e12 --freq $(MULT_FREQ)

check-cmos_mult_flow: $(MKIT)/.stamp
	@$(RUN) cmos_mult_flow bash -c 'grep -v "warning: Timing checks\|sorry: ifnone" $(MKIT)/design.log; test "$$(cat $(MKIT)/design.rc)" = 0'

check-mult_tran_tt27: $(MULT_OUT)/.stamp pex
	@$(RUN) mult_tran_tt27 $(MULT_TRAN) --cycles $(MULT_K) --vectors $(MULT_VEC_CI) --corner mos_tt --temp 27 --work $(MT)/tt27 --json $(MT)/tt27.json
check-mult_tran_ss27: $(MULT_OUT)/.stamp pex
	@$(RUN) mult_tran_ss27 $(MULT_TRAN) --cycles $(MULT_K) --vectors $(MULT_VEC_CI) --corner mos_ss --temp 27 --work $(MT)/ss27 --json $(MT)/ss27.json
# The CMOS block in CI at one clock per vector (it needs no multicycle; the
# report and `make signoff` also run it at MULT_K, the 2PASCL block's bench).
check-cmos_mult_tran_tt27: $(MKIT)/.stamp pex
	@$(RUN) cmos_mult_tran_tt27 $(CMOS_MULT_TRAN) --cycles 1 --vectors $(MULT_VEC_CI) --corner mos_tt --temp 27 --work $(MT)/cmos_tt27 --json $(MT)/cmos_tt27.json

# Planted (issue 13 item 6): the header's control cut: u_header's SLEEP moved
# from the pin sleep onto sleepb (1.2 V, the header's off level) in the
# SPEF-annotated deck: the domain loses VPHI and the products read at q must
# come out wrong (one clock per vector: without power no K helps). (The Verilog model of HEADER_X4 has no function, so Icarus
# cannot see it, and check_power_grid checks the rails' wiring, not the
# switch's gate: the transistor-level test is the one that catches it.)
check-fault_mult_header_cut: $(MULT_OUT)/.stamp pex
	@$(RUN) fault_mult_header_cut checks/expect_fail.sh $(MULT_TRAN) --cycles 1 --vectors tests/cases/mult/cut2.vec \
	  --corner mos_tt --temp 27 --move u_header.SLEEP=sleepb --work $(FK)/mult_header_cut

MULT_CHECKS := mult_drc mult_lvs mult_power mult_sta mult_sim fault_mult_lvs fault_mult_sim fault_mult_power \
  cmos_mult_flow mult_tran_tt27 mult_tran_ss27 cmos_mult_tran_tt27 fault_mult_header_cut
ifeq ($(MULT_MISSING),)
CHECKS += $(MULT_CHECKS)
endif

# ---- make signoff: the full sets that CI leaves out ---------------------------------
# carry16.vec and all 256 products at mos_tt 27 C and mos_ss 27 C, and the
# CMOS block at mos_tt 27 C (256 x MULT_K clocks of the whole multiplier in
# ngspice: hours, not CI).
SIGNOFF_CHECKS := mult_tran_16_tt27 mult_tran_16_ss27 cmos_mult_tran_16_tt27 \
  mult_tran_all_tt27 mult_tran_all_ss27 cmos_mult_tran_all_tt27
check-mult_tran_16_%: $(MULT_OUT)/.stamp pex
	@$(RUN) mult_tran_16_$* $(MULT_TRAN) --cycles $(MULT_K) --vectors $(MULT_VEC) $(call corner_args,$*) --work $(MT)/16_$* --json $(MT)/16_$*.json
check-cmos_mult_tran_16_tt27: $(MKIT)/.stamp pex
	@$(RUN) cmos_mult_tran_16_tt27 $(CMOS_MULT_TRAN) --cycles $(MULT_K) --vectors $(MULT_VEC) --corner mos_tt --temp 27 --work $(MT)/cmos_16_tt27 --json $(MT)/cmos_16_tt27.json
check-mult_tran_all_tt27: $(MULT_OUT)/.stamp pex
	@$(RUN) mult_tran_all_tt27 $(MULT_TRAN) --cycles $(MULT_K) --vectors all --corner mos_tt --temp 27 --work $(MT)/all_tt27 --json $(MT)/all_tt27.json
check-mult_tran_all_ss27: $(MULT_OUT)/.stamp pex
	@$(RUN) mult_tran_all_ss27 $(MULT_TRAN) --cycles $(MULT_K) --vectors all --corner mos_ss --temp 27 --work $(MT)/all_ss27 --json $(MT)/all_ss27.json
check-cmos_mult_tran_all_tt27: $(MKIT)/.stamp pex
	@$(RUN) cmos_mult_tran_all_tt27 $(CMOS_MULT_TRAN) --cycles $(MULT_K) --vectors all --corner mos_tt --temp 27 --work $(MT)/cmos_all_tt27 --json $(MT)/cmos_all_tt27.json

.PHONY: signoff mult-report
signoff: engine
	@if [ -n "$(MULT_MISSING)" ]; then echo "signoff: waiting for $(MULT_MISSING) in cells/"; exit 1; fi
	@rm -rf $(BUILD)/results
	@$(MAKE) -j $(JOBS) -k $(addprefix check-,$(SIGNOFF_CHECKS)); true
	@checks/summary.sh $(SIGNOFF_CHECKS)

# reports/mult_energy.md: the search for the smallest MULT_K (K = 1, 2, ...
# at mos_tt 27 C and mos_ss 27 C on the CI vectors until both are right),
# then the 2PASCL and CMOS multipliers side by side at that K, each with its
# logic verdict and energy per product (sim/mult_report.sh).
mult-report: $(MULT_OUT)/.stamp $(MKIT)/.stamp pex
	@MULT_TRAN="$(MULT_TRAN)" CMOS_MULT_TRAN="$(CMOS_MULT_TRAN)" MULT_VEC=$(MULT_VEC) MT=$(MT)/report \
	  sim/mult_report.sh reports/mult_energy.md
