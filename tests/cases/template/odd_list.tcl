set template {
    name            sc8t
    library
}
