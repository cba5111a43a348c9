# ----------------------------------------------------------------------
# runs.mk  crossings, mismatch and technique runs outside CI
# ----------------------------------------------------------------------

RUNS_JOBS         ?= 6
CROSSING_CORNERS  := slow_hot,fast_cold_low,fast_hot_low,slow_low_rc,fast_high_rc
CROSSING_BENCHES  := states quadrature power noise compression wakeup powerdown switch
MISMATCH_SAMPLES  := 30
MISMATCH_CROSSING := fast_cold_low
MISMATCH_CROSSING_SAMPLES := 100
TECHNIQUE_COPY    := build/technique/copy
TECHNIQUE_PATCH   := benches/variants/dummies_off.patch

.PHONY: crossings mismatch technique

# ======================================================================
# Crossings
# ======================================================================

# Every row is judged at every crossing. A missed row fails the target
# once both runs have printed their tables.
crossings: build gds
	@status=0; \
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) \
	    --corner $(CROSSING_CORNERS) --samples 0 -j $(RUNS_JOBS) \
	    --out build/crossings/macro || status=1; \
	signoff sim benches/crossings_pga.toml pga \
	    --corner $(CROSSING_CORNERS) --samples 0 -j $(RUNS_JOBS) \
	    --out build/crossings/pga || status=1; \
	cat build/crossings/macro/spec/table.md build/crossings/pga/spec/table.md; \
	exit $$status

# ======================================================================
# Mismatch
# ======================================================================

# The sign-off corners take 30 samples each, and ff at -40 C and 1.62 V,
# where the transconductor drains sit lowest, takes 100.
mismatch: build gds
	@status=0; \
	signoff sim $(CONFIG) states --corner tt,slow,fast \
	    --samples $(MISMATCH_SAMPLES) -j $(RUNS_JOBS) \
	    --out build/mismatch || status=1; \
	signoff sim benches/crossings.toml states --corner $(MISMATCH_CROSSING) \
	    --samples $(MISMATCH_CROSSING_SAMPLES) -j $(RUNS_JOBS) \
	    --out build/mismatch_crossing || status=1; \
	$(PYTHON) -m lvmeasure mismatch build/mismatch/spec || status=1; \
	$(PYTHON) -m lvmeasure mismatch build/mismatch_crossing/spec || status=1; \
	exit $$status

# ======================================================================
# Technique: the states and pga benches without the dummy cascodes
# ======================================================================

# The variant is patched into a copy of the tracked sources, which share
# the drawn cell's GDS with the product because the patch leaves the cell
# alone. The variant misses rows by design, so only a missing figure fails
# the target.
technique: build gds
	rm -rf build/technique
	mkdir -p $(TECHNIQUE_COPY)/build
	git ls-files -z | xargs -0 tar -cf - | tar -xf - -C $(TECHNIQUE_COPY)
	cp -r build/gds $(TECHNIQUE_COPY)/build/
	patch -d $(TECHNIQUE_COPY) -p1 --quiet < $(TECHNIQUE_PATCH)
	@for variant in with without; do \
	    if [ $$variant = with ]; then root=.; else root=$(TECHNIQUE_COPY); fi; \
	    out=$(CURDIR)/build/technique/$$variant; \
	    ( cd $$root && \
	      signoff sim signoff/lowland_vector.toml states --corner tt,fast \
	          --samples 0 -j $(RUNS_JOBS) --out $$out/states; \
	      signoff sim signoff/lv_pga.toml pga --corner tt,fast \
	          --samples 0 -j $(RUNS_JOBS) --out $$out/pga ) > $$out.log 2>&1 || true; \
	done
	@status=0; \
	for variant in with without; do \
	    echo "dummy cascodes: $$variant"; \
	    for row in phase_error gain_error gain phase_spread; do \
	        for corner in tt fast; do \
	            grep -h -E "^$$row,$$corner," build/technique/$$variant/*/spec/values.csv \
	                || { echo "error: no $$row at $$corner, see build/technique/$$variant.log"; status=1; }; \
	        done; \
	    done; \
	done; \
	exit $$status
