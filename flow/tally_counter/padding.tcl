# ==============================================================================
# padding.tcl
# Placement padding around the tie cells
# ==============================================================================

# A tie cell abutting some cells leaves an NPC gap below 0.27 um (npc.2), so
# every legalisation keeps one site free on each side of it.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
