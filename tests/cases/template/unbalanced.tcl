set template {
    name            sc8t
    library         whisk_sc8t
    grid            0.005
