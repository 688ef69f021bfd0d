library ("nokit_tt") {
    time_unit : "1ns"
    voltage_unit : "1V";
}
