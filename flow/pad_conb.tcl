# conb_1 (the tie cell) beside some cells breaks the kit's npc.2 rule: keep
# one site free on either side of it at every legalisation.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
