# Tie cell padding

# Keep a site free on each side of every conb_1, because the cell beside some
# neighbours breaks the kit's npc.2 rule. The padding is not kept in the
# database, so every step that legalises sets it again.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
