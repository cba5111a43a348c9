# ----------------------------------------------------------------------
# Makefile  build, benches and checks of lowland-vector
# ----------------------------------------------------------------------

PYTHON    ?= python3
CONFIG    := signoff/lowland_vector.toml
BENCHES   := states power compression noise wakeup powerdown switch

# each bench runs at the corner of its row; CORNER=... overrides
corner_wakeup    := slow
corner_powerdown := fast
bench_corner = $(or $(CORNER),$(corner_$(1)),tt)

.PHONY: all build tables check signoff clean packages function $(BENCHES)

all: build

include mk/logic.mk
include mk/measure.mk
include mk/runs.mk
include mk/layout.mk
include mk/plots.mk
include mk/flow.mk
include mk/model.mk

# ---- PyPI packages ------------------------------------------------------
# The first prerequisite of the build and of the tests, so that a fresh
# machine needs nothing but make. The stamp follows requirements.txt.
PACKAGES_STAMP := build/packages.stamp

packages: $(PACKAGES_STAMP)

$(PACKAGES_STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore \
	    -r requirements.txt
	@mkdir -p $(dir $@)
	@touch $@

# ---- generated views ---------------------------------------------------
build: packages tables cosim synth gds

tables:
	$(PYTHON) gmid/sweep.py --out build/gmid

# ---- benches, one corner each -----------------------------------------
define run_bench
	signoff sim $(CONFIG) $@ --corner $(call bench_corner,$@) --samples 0
	@cat build/signoff/lowland_vector.sim.$@/spec/$@/*/post.log 2>/dev/null || true
endef

$(BENCHES): build
	$(run_bench)

# The main job needs only the co-simulated sequencer and the drawn cell.
function: packages cosim gds
	$(run_bench)

# ---- tests and sign-off -----------------------------------------------
check: packages test-measure test-model cosim-smoke logic-check

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
