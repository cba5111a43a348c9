# ----------------------------------------------------------------------
# padding.tcl  tie-cell padding before each legalisation
# ----------------------------------------------------------------------

# A conb_1 abutted to some cells breaks the kit's npc.2 spacing, so it
# keeps one free site on either side.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
