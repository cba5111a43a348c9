# ----------------------------------------------------------------------
# logic.mk  sequencer co-simulation, synthesis, benches and smoke runs
# ----------------------------------------------------------------------

# The including Makefile keeps its own default goal.
LOGIC_GOAL_BEFORE := $(.DEFAULT_GOAL)

LOGIC_ROOT        := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
PDK_ROOT          ?= /opt/pdk
LOGIC_PYTHON      ?= python3
LOGIC_HD          := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_LIBERTY     := $(LOGIC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_CELL_SPICE  := $(LOGIC_HD)/spice/sky130_fd_sc_hd.spice
LOGIC_DONT_USE    := -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*

LOGIC_RTL         := $(LOGIC_ROOT)/rtl/lv_sequencer.sv $(LOGIC_ROOT)/rtl/lv_clock_gate.sv
LOGIC_COSIM_RTL   := $(LOGIC_ROOT)/rtl/lv_sequencer_cosim.sv
LOGIC_COSIM_DIR   := $(LOGIC_ROOT)/build/cosim
LOGIC_COSIM_LIB   := $(LOGIC_COSIM_DIR)/lv_sequencer_cosim.so
LOGIC_SYNTH_DIR   := $(LOGIC_ROOT)/build/synth
LOGIC_NETLIST     := $(LOGIC_SYNTH_DIR)/lv_sequencer.v
LOGIC_SPICE       := $(LOGIC_SYNTH_DIR)/lv_sequencer.spice

LOGIC_BENCH_DIR   := $(or $(SIGNOFF_DIR),$(LOGIC_ROOT)/build/logic)
LOGIC_MODEL_TB    := $(LOGIC_ROOT)/tb/lv_sequencer_ref.sv $(LOGIC_ROOT)/tb/lv_sequencer_tb.sv
LOGIC_RESET_TB    := $(LOGIC_ROOT)/tb/lv_sequencer_reset_tb.sv
LOGIC_CELL_MODELS := -DFUNCTIONAL -DUNIT_DELAY=\#1 \
                     $(LOGIC_HD)/verilog/primitives.v $(LOGIC_HD)/verilog/sky130_fd_sc_hd.v

.PHONY: cosim synth cosim-smoke gates-smoke logic-bench logic-check

cosim: $(LOGIC_COSIM_LIB)

synth: $(LOGIC_NETLIST) $(LOGIC_SPICE)

# ======================================================================
# Verilator library for d_cosim
# ======================================================================

# vlnggen names its library after the first source ending in .v, so the
# wrapper is linked in under that extension. vlnggen exits 0 on errors,
# so the rule checks for the library itself.
$(LOGIC_COSIM_LIB): $(LOGIC_COSIM_RTL) $(LOGIC_RTL)
	rm -rf $(LOGIC_COSIM_DIR)
	mkdir -p $(LOGIC_COSIM_DIR)
	ln -s $(LOGIC_COSIM_RTL) $(LOGIC_COSIM_DIR)/lv_sequencer_cosim.v
	cd $(LOGIC_COSIM_DIR) && ngspice vlnggen -- --build-jobs 2 \
	    --top-module lv_sequencer_cosim lv_sequencer_cosim.v $(LOGIC_RTL) \
	    < /dev/null > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	@test -s $@ || { tail -20 $(LOGIC_COSIM_DIR)/vlnggen.log; echo "error: $@ was not built"; exit 1; }

# ======================================================================
# Synthesis to sky130_fd_sc_hd
# ======================================================================

$(LOGIC_NETLIST): $(LOGIC_RTL)
	mkdir -p $(LOGIC_SYNTH_DIR)
	cd $(LOGIC_ROOT) && TMPDIR=/tmp yosys -q -l $(LOGIC_SYNTH_DIR)/yosys.log -p " \
	    read_liberty -lib $(LOGIC_LIBERTY); \
	    read_slang -D SYNTHESIS --top lv_sequencer $(LOGIC_RTL); \
	    hierarchy -check -top lv_sequencer; \
	    synth -top lv_sequencer -flatten; \
	    dfflibmap $(LOGIC_DONT_USE) -liberty $(LOGIC_LIBERTY); \
	    abc $(LOGIC_DONT_USE) -liberty $(LOGIC_LIBERTY); \
	    hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	    setundef -zero; \
	    splitnets; \
	    opt_clean -purge; \
	    check -assert; \
	    tee -o $(LOGIC_SYNTH_DIR)/stat.txt stat -liberty $(LOGIC_LIBERTY); \
	    write_verilog -noattr -noexpr $@; \
	    write_json $(LOGIC_SYNTH_DIR)/lv_sequencer.json"
	@grep -q sky130_fd_sc_hd__dlclkp_1 $@ || { echo "error: clock gate lost in $@"; exit 1; }

$(LOGIC_SPICE): $(LOGIC_NETLIST) $(LOGIC_ROOT)/scripts/cells_to_spice.py
	$(LOGIC_PYTHON) $(LOGIC_ROOT)/scripts/cells_to_spice.py \
	    $(LOGIC_SYNTH_DIR)/lv_sequencer.json $(LOGIC_CELL_SPICE) \
	    --top lv_sequencer --output $@

# ======================================================================
# Smoke runs
# ======================================================================

cosim-smoke: $(LOGIC_COSIM_LIB)
	cd $(LOGIC_ROOT) && ngspice -b tests/cases/sequencer_cosim_smoke.sp \
	    > build/cosim/smoke.log 2>&1 || { tail -20 build/cosim/smoke.log; exit 1; }
	@grep -E '^[a-z_]+ = ' $(LOGIC_COSIM_DIR)/smoke.log

gates-smoke: $(LOGIC_SPICE)
	cd $(LOGIC_ROOT) && ngspice -b tests/cases/sequencer_gates_smoke.sp \
	    > build/synth/gates_smoke.log 2>&1 || { tail -20 build/synth/gates_smoke.log; exit 1; }
	@grep -E '^[a-z_]+ = ' $(LOGIC_SYNTH_DIR)/gates_smoke.log

# ======================================================================
# Self-checking bench and reset test, on the RTL and on the gates
# ======================================================================

# $(call logic_run,NAME,FIGURE,SOURCES) compiles and runs one Icarus
# testbench and stops the recipe unless its log ends in exactly one
# FIGURE line.
define logic_run
	iverilog -g2012 -o $(LOGIC_BENCH_DIR)/$(1).vvp $(3) \
	    > $(LOGIC_BENCH_DIR)/$(1).compile.log 2>&1 \
	    || { tail -20 $(LOGIC_BENCH_DIR)/$(1).compile.log; echo "error: $(1) did not compile"; exit 1; }
	vvp -n $(LOGIC_BENCH_DIR)/$(1).vvp > $(LOGIC_BENCH_DIR)/$(1).log 2>&1 \
	    || { tail -20 $(LOGIC_BENCH_DIR)/$(1).log; echo "error: $(1) did not finish"; exit 1; }
	test "$$(grep -c '^$(2) = [0-9][0-9]*$$' $(LOGIC_BENCH_DIR)/$(1).log)" = 1 \
	    || { tail -20 $(LOGIC_BENCH_DIR)/$(1).log; echo "error: no $(2) line in $(1).log"; exit 1; }
endef

logic_figure = $$(sed -n 's/^$(2) = //p' $(LOGIC_BENCH_DIR)/$(1).log)

# The gate runs use the netlist of the current RTL, so a patched copy of
# the project synthesises again before it is judged.
logic-bench: $(LOGIC_NETLIST)
	@mkdir -p $(LOGIC_BENCH_DIR)
	@$(call logic_run,model_rtl,failures,$(LOGIC_MODEL_TB) $(LOGIC_RTL))
	@$(call logic_run,model_gates,failures,$(LOGIC_MODEL_TB) $(LOGIC_CELL_MODELS) $(LOGIC_NETLIST))
	@$(call logic_run,reset_rtl,reset_unknowns,$(LOGIC_RESET_TB) $(LOGIC_RTL))
	@$(call logic_run,reset_gates,reset_unknowns,$(LOGIC_RESET_TB) $(LOGIC_CELL_MODELS) $(LOGIC_NETLIST))
	@checks=$$(( $(call logic_figure,model_rtl,checks) + 0 )); \
	 gate_checks=$$(( $(call logic_figure,model_gates,checks) + 0 )); \
	 test $$checks -gt 0 -a $$gate_checks -gt 0 || { echo "error: a bench made no check"; exit 1; }; \
	 { echo "bench on the RTL:   $$checks checks, $(call logic_figure,model_rtl,failures) failed"; \
	   echo "bench on the gates: $$gate_checks checks, $(call logic_figure,model_gates,failures) failed"; \
	   echo "reset on the RTL:   $(call logic_figure,reset_rtl,reset_unknowns) unknown output bits"; \
	   echo "reset on the gates: $(call logic_figure,reset_gates,reset_unknowns) unknown output bits"; \
	   echo "checks = $$(( checks + gate_checks ))"; \
	   echo "failures = $$(( $(call logic_figure,model_rtl,failures) + $(call logic_figure,model_gates,failures) ))"; \
	   echo "reset_unknowns = $$(( $(call logic_figure,reset_rtl,reset_unknowns) + $(call logic_figure,reset_gates,reset_unknowns) ))"; \
	 } > $(LOGIC_BENCH_DIR)/summary.txt
	@cat $(LOGIC_BENCH_DIR)/summary.txt

# The bench itself exits 0 with failures counted, so that sign-off judges
# the figures. This target fails on them for make check.
logic-check: logic-bench
	@grep -qx 'failures = 0' $(LOGIC_BENCH_DIR)/summary.txt \
	    && grep -qx 'reset_unknowns = 0' $(LOGIC_BENCH_DIR)/summary.txt \
	    || { echo "error: the sequencer failed its bench or its reset test"; exit 1; }

.DEFAULT_GOAL := $(LOGIC_GOAL_BEFORE)
