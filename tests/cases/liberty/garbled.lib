library ("whisk_sc8t__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit (1.0000000000, "pf");

    cell ("whisk_sc8t__inv_1") {
        area : 3.7536;
        pin ("A") {
            capacitance : 0.002424219;
            direction : "input";
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
}
