# Taps stand 28 um apart in each row and are staggered by 14 um between
# neighbouring rows, which share a well, so every diffusion lies within
# about 14 um of a tap of its well (the kit's latch-up distance is 15 um).
tapcell -distance 14 -tapcell_master $::env(TAP_CELL_NAME)
