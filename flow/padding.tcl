# conb_1 next to some cells breaks npc.2, so it keeps one site clear on each
# side. Detailed placement forgets the padding between steps, so every step
# that legalises sources this first.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
