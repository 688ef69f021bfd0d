set layout {
    name            sc8t
    library         whisk_sc8t
}
