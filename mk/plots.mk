# ----------------------------------------------------------------------
# plots.mk  datasheet plots, each from its own bench run
# ----------------------------------------------------------------------

PLOTS_OUT   := build/plots
PLOTS_DRAW  := $(PYTHON) scripts/plots.py

.PHONY: plots plot-states plot-wakeup plot-compression plot-sweep

plots: plot-states plot-wakeup plot-compression plot-sweep layout-png

# $(call plot_run,BENCH,CORNER) runs one bench at one corner into its own
# folder under build/plots
plot_run = signoff sim $(CONFIG) $(1) --corner $(2) --samples 0 \
    --out $(PLOTS_OUT)/$(1)

plot-states: build
	rm -rf $(PLOTS_OUT)/states
	$(call plot_run,states,tt)
	$(PLOTS_DRAW) states $(PLOTS_OUT)/states/spec/states/tt doc/plot_states.png

plot-wakeup: build
	rm -rf $(PLOTS_OUT)/wakeup
	$(call plot_run,wakeup,slow)
	$(PLOTS_DRAW) wakeup $(PLOTS_OUT)/wakeup/spec/wakeup/slow doc/plot_wakeup.png

plot-compression: build
	rm -rf $(PLOTS_OUT)/compression
	$(call plot_run,compression,tt)
	$(PLOTS_DRAW) compression $(PLOTS_OUT)/compression/spec/compression/tt \
	    doc/plot_compression.png

plot-sweep: model-sweep
	$(PLOTS_DRAW) sweep $(call MODEL_RUN,sweep)/model_sweep.csv \
	    doc/plot_phase_error_sweep.png
