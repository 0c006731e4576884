# Tie cell padding before legalisation

# A conb_1 right beside some cells breaks the npc.2 spacing rule in the GDS, so every tie cell
# keeps one free site on either side.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
