# ----------------------------------------------------------------------
# flow.mk  sequencer through the stock OpenROAD flow
# ----------------------------------------------------------------------

FLOW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

.PHONY: flow

# work in build/flow, figures on the console
flow:
	cd $(FLOW_ROOT) && flow/run.sh
