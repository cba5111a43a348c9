# ----------------------------------------------------------------------
# model.mk  model tests, frequency sweep, spread and noise
# ----------------------------------------------------------------------

MODEL_ROOT     := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
MODEL_RUNS     := benches/model_runs.toml
MODEL_CORNER   ?= tt
MODEL_SAMPLES  := 20
MODEL_OUT      := build/model
MODEL_RUN       = $(MODEL_OUT)/$(1)/spec/model_$(1)/$(MODEL_CORNER)

.PHONY: test-model model-sweep model-spread model-noise

# Bytecode and the pytest cache are kept out of the source tree.
test-model:
	cd $(MODEL_ROOT) && PYTHONDONTWRITEBYTECODE=1 \
	    python3 -m pytest -q -p no:cacheprovider tests/test_model.py

# ======================================================================
# All 16 states from 2.3 to 2.6 GHz, model and transistors
# ======================================================================

model-sweep: build
	@status=0; \
	signoff sim $(MODEL_RUNS) model_sweep --corner $(MODEL_CORNER) \
	    --samples 0 --out $(MODEL_OUT)/sweep || status=1; \
	column -s, -t $(call MODEL_RUN,sweep)/model_sweep.csv || status=1; \
	exit $$status

# ======================================================================
# Monte Carlo spread from a short mismatch run of the PGA groups
# ======================================================================

model-spread: build
	@status=0; \
	rm -rf $(MODEL_OUT)/unit; \
	signoff sim $(MODEL_RUNS) model_unit --corner $(MODEL_CORNER) \
	    --samples $(MODEL_SAMPLES) -j 2 --out $(MODEL_OUT)/unit || status=1; \
	signoff sim $(MODEL_RUNS) model_spread --corner $(MODEL_CORNER) \
	    --samples 0 --out $(MODEL_OUT)/spread || status=1; \
	exit $$status

# ======================================================================
# Noise figure from the blocks' noise runs, and the transistors' bench
# ======================================================================

model-noise: build
	@status=0; \
	signoff sim $(MODEL_RUNS) model_noise --corner $(MODEL_CORNER) \
	    --samples 0 --out $(MODEL_OUT)/noise || status=1; \
	signoff sim $(CONFIG) noise --corner $(MODEL_CORNER) \
	    --samples 0 --out $(MODEL_OUT)/noise_macro || true; \
	grep -h "nf_db" $(MODEL_OUT)/noise_macro/spec/noise/$(MODEL_CORNER)/run.log \
	    | sed 's/^/transistors: /' || status=1; \
	exit $$status
