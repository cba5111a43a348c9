# ----------------------------------------------------------------------
# measure.mk  tests of the measurement package
# ----------------------------------------------------------------------

MEASURE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# Bytecode and the pytest cache are kept out of the source tree.
.PHONY: test-measure
test-measure:
	cd $(MEASURE_ROOT) && PYTHONDONTWRITEBYTECODE=1 \
	    python3 -m pytest -q -p no:cacheprovider tests/test_measure.py
