# One site of padding each side of the tie cell, which otherwise breaks npc.2
# beside some cells. The padding lives in the session, so every stage that
# legalises sets it again.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
