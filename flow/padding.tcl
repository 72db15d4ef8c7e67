# padding.tcl: conb_1 breaks npc.2 beside some cells ('signoff help closing', sky130hd);
# one site of padding on each side, set before each legalisation of the flow.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
