/* the same cell twice */
library ("late") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit (1.0000000000, "pf");
    lu_table_template ("delay") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 0.0003;
            when : "!A";
        }
        leakage_power () {
            value : 0.0025;
            when : "A";
        }
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("delay") {
                    index_1 ("0.005, 0.012, 0.02, 0.035, 0.9");
                    index_2 ("0.0003, 0.001, 0.002, 0.05");
                    values ("1.6000, 1.6010, 1.6020, 1.6030", \
                        "1.6100, 1.6110, 1.6120, 1.6130", \
                        "1.6200, 1.6210, 1.6220, 1.6230", \
                        "1.6300, 1.6310, 1.6320, 1.6330", \
                        "1.6400, 1.6410, 1.6420, 1.6430");
                }
                related_pin : "A";
                rise_power ("delay") {
                    index_1 ("0.005, 0.012, 0.02, 0.035, 0.9");
                    index_2 ("0.0003, 0.001, 0.002, 0.05");
                    values ("1.5000, 1.5010, 1.5020, 1.5030", \
                        "1.5100, 1.5110, 1.5120, 1.5130", \
                        "1.5200, 1.5210, 1.5220, 1.5230", \
                        "1.5300, 1.5310, 1.5320, 1.5330", \
                        "1.5400, 1.5410, 1.5420, 1.5430");
                }
            }
            timing () {
                cell_fall ("delay") {
                    index_1 ("0.005, 0.012, 0.02, 0.035, 0.9");
                    index_2 ("0.0003, 0.001, 0.002, 0.05");
                    values ("1.2000, 1.2010, 1.2020, 1.2030", \
                        "1.2100, 1.2110, 1.2120, 1.2130", \
                        "1.2200, 1.2210, 1.2220, 1.2230", \
                        "1.2300, 1.2310, 1.2320, 1.2330", \
                        "1.2400, 1.2410, 1.2420, 1.2430");
                }
                cell_rise ("delay") {
                    index_1 ("0.005, 0.012, 0.02, 0.035, 0.9");
                    index_2 ("0.0003, 0.001, 0.002, 0.05");
                    values ("1.1000, 1.1010, 1.1020, 1.1030", \
                        "1.1100, 1.1110, 1.1120, 1.1130", \
                        "1.1200, 1.1210, 1.1220, 1.1230", \
                        "1.1300, 1.1310, 1.1320, 1.1330", \
                        "1.1400, 1.1410, 1.1420, 1.1430");
                }
                fall_transition ("delay") {
                    index_1 ("0.005, 0.012, 0.02, 0.035, 0.9");
                    index_2 ("0.0003, 0.001, 0.002, 0.05");
                    values ("1.4000, 1.4010, 1.4020, 1.4030", \
                        "1.4100, 1.4110, 1.4120, 1.4130", \
                        "1.4200, 1.4210, 1.4220, 1.4230", \
                        "1.4300, 1.4310, 1.4320, 1.4330", \
                        "1.4400, 1.4410, 1.4420, 1.4430");
                }
                related_pin : "A";
                rise_transition ("delay") {
                    index_1 ("0.005, 0.012, 0.02, 0.035, 0.9");
                    index_2 ("0.0003, 0.001, 0.002, 0.05");
                    values ("1.3000, 1.3010, 1.3020, 1.3030", \
                        "1.3100, 1.3110, 1.3120, 1.3130", \
                        "1.3200, 1.3210, 1.3220, 1.3230", \
                        "1.3300, 1.3310, 1.3320, 1.3330", \
                        "1.3400, 1.3410, 1.3420, 1.3430");
                }
                timing_sense : "negative_unate";
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 0.0003;
            when : "!A";
        }
        leakage_power () {
            value : 0.0025;
            when : "A";
        }
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("delay") {
                    index_1 ("0.005, 0.012, 0.02, 0.035, 0.9");
                    index_2 ("0.0003, 0.001, 0.002, 0.05");
                    values ("1.6000, 1.6010, 1.6020, 1.6030", \
                        "1.6100, 1.6110, 1.6120, 1.6130", \
                        "1.6200, 1.6210, 1.6220, 1.6230", \
                        "1.6300, 1.6310, 1.6320, 1.6330", \
                        "1.6400, 1.6410, 1.6420, 1.6430");
                }
                related_pin : "A";
                rise_power ("delay") {
                    index_1 ("0.005, 0.012, 0.02, 0.035, 0.9");
                    index_2 ("0.0003, 0.001, 0.002, 0.05");
                    values ("1.5000, 1.5010, 1.5020, 1.5030", \
                        "1.5100, 1.5110, 1.5120, 1.5130", \
                        "1.5200, 1.5210, 1.5220, 1.5230", \
                        "1.5300, 1.5310, 1.5320, 1.5330", \
                        "1.5400, 1.5410, 1.5420, 1.5430");
                }
            }
            timing () {
                cell_fall ("delay") {
                    index_1 ("0.005, 0.012, 0.02, 0.035, 0.9");
                    index_2 ("0.0003, 0.001, 0.002, 0.05");
                    values ("1.2000, 1.2010, 1.2020, 1.2030", \
                        "1.2100, 1.2110, 1.2120, 1.2130", \
                        "1.2200, 1.2210, 1.2220, 1.2230", \
                        "1.2300, 1.2310, 1.2320, 1.2330", \
                        "1.2400, 1.2410, 1.2420, 1.2430");
                }
                cell_rise ("delay") {
                    index_1 ("0.005, 0.012, 0.02, 0.035, 0.9");
                    index_2 ("0.0003, 0.001, 0.002, 0.05");
                    values ("1.1000, 1.1010, 1.1020, 1.1030", \
                        "1.1100, 1.1110, 1.1120, 1.1130", \
                        "1.1200, 1.1210, 1.1220, 1.1230", \
                        "1.1300, 1.1310, 1.1320, 1.1330", \
                        "1.1400, 1.1410, 1.1420, 1.1430");
                }
                fall_transition ("delay") {
                    index_1 ("0.005, 0.012, 0.02, 0.035, 0.9");
                    index_2 ("0.0003, 0.001, 0.002, 0.05");
                    values ("1.4000, 1.4010, 1.4020, 1.4030", \
                        "1.4100, 1.4110, 1.4120, 1.4130", \
                        "1.4200, 1.4210, 1.4220, 1.4230", \
                        "1.4300, 1.4310, 1.4320, 1.4330", \
                        "1.4400, 1.4410, 1.4420, 1.4430");
                }
                related_pin : "A";
                rise_transition ("delay") {
                    index_1 ("0.005, 0.012, 0.02, 0.035, 0.9");
                    index_2 ("0.0003, 0.001, 0.002, 0.05");
                    values ("1.3000, 1.3010, 1.3020, 1.3030", \
                        "1.3100, 1.3110, 1.3120, 1.3130", \
                        "1.3200, 1.3210, 1.3220, 1.3230", \
                        "1.3300, 1.3310, 1.3320, 1.3330", \
                        "1.3400, 1.3410, 1.3420, 1.3430");
                }
                timing_sense : "negative_unate";
            }
        }
    }
}
