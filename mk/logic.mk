# ----------------------------------------------------------------------
# logic.mk  sequencer co-simulation, synthesis and smoke runs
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

.PHONY: cosim synth cosim-smoke gates-smoke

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

.DEFAULT_GOAL := $(LOGIC_GOAL_BEFORE)
