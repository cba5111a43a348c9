# ----------------------------------------------------------------------
# layout.mk  GDS and picture of the drawn PGA cell
# ----------------------------------------------------------------------

# Paths stay relative, because a planted layout fault rebuilds the GDS
# in a copy of the project.
LAYOUT_PYTHON ?= python3
LAYOUT_GDS    := build/gds/lv_pga.gds
LAYOUT_PNG    := doc/lv_pga_layout.png

.PHONY: gds layout-png

gds:
	mkdir -p build/gds
	rm -f $(LAYOUT_GDS)
	$(LAYOUT_PYTHON) layout/lv_pga.py $(LAYOUT_GDS)
	@test -s $(LAYOUT_GDS) || { echo "error: $(LAYOUT_GDS) was not written"; exit 1; }

# drawn layers only, 640 x 770 pixels
layout-png: gds
	rm -f $(LAYOUT_PNG)
	klayout -zz -r layout/lv_pga_png.py -rd gds=$(LAYOUT_GDS) -rd png=$(LAYOUT_PNG)
	@test -s $(LAYOUT_PNG) || { echo "error: $(LAYOUT_PNG) was not written"; exit 1; }
