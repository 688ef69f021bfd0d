library ("whisk_sc8t__tt_025C_1v80") {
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
    cell ("whisk_sc8t__inv_1") {
        leakage_power () {
            value : 0.0002;
            when : "!A";
        }
        leakage_power () {
            value : 0.0027;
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
                    index_1 ("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2 ("0.0005, 0.002, 0.008, 0.0334, 0.1355");
                    values ("0.6000, 0.6010, 0.6020, 0.6030, 0.6040", \
                        "0.6100, 0.6110, 0.6120, 0.6130, 0.6140", \
                        "0.6200, 0.6210, 0.6220, 0.6230, 0.6240", \
                        "0.6300, 0.6310, 0.6320, 0.6330, 0.6340", \
                        "0.6400, 0.6410, 0.6420, 0.6430, 0.6440");
                }
                related_pin : "A";
                rise_power ("delay") {
                    index_1 ("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2 ("0.0005, 0.002, 0.008, 0.0334, 0.1355");
                    values ("0.5000, 0.5010, 0.5020, 0.5030, 0.5040", \
                        "0.5100, 0.5110, 0.5120, 0.5130, 0.5140", \
                        "0.5200, 0.5210, 0.5220, 0.5230, 0.5240", \
                        "0.5300, 0.5310, 0.5320, 0.5330, 0.5340", \
                        "0.5400, 0.5410, 0.5420, 0.5430, 0.5440");
                }
            }
            timing () {
                cell_fall ("delay") {
                    index_1 ("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2 ("0.0005, 0.002, 0.008, 0.0334, 0.1355");
                    values ("0.2000, 0.2010, 0.2020, 0.2030, 0.2040", \
                        "0.2100, 0.2110, 0.2120, 0.2130, 0.2140", \
                        "0.2200, 0.2210, 0.2220, 0.2230, 0.2240", \
                        "0.2300, 0.2310, 0.2320, 0.2330, 0.2340", \
                        "0.2400, 0.2410, 0.2420, 0.2430, 0.2440");
                }
                cell_rise ("delay") {
                    index_1 ("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2 ("0.0005, 0.002, 0.008, 0.0334, 0.1355");
                    values ("0.1000, 0.1010, 0.1020, 0.1030, 0.1040", \
                        "0.1100, 0.1110, 0.1120, 0.1130, 0.1140", \
                        "0.1200, 0.1210, 0.1220, 0.1230, 0.1240", \
                        "0.1300, 0.1310, 0.1320, 0.1330, 0.1340", \
                        "0.1400, 0.1410, 0.1420, 0.1430, 0.1440");
                }
                fall_transition ("delay") {
                    index_1 ("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2 ("0.0005, 0.002, 0.008, 0.0334, 0.1355");
                    values ("0.4000, 0.4010, 0.4020, 0.4030, 0.4040", \
                        "0.4100, 0.4110, 0.4120, 0.4130, 0.4140", \
                        "0.4200, 0.4210, 0.4220, 0.4230, 0.4240", \
                        "0.4300, 0.4310, 0.4320, 0.4330, 0.4340", \
                        "0.4400, 0.4410, 0.4420, 0.4430, 0.4440");
                }
                related_pin : "A";
                rise_transition ("delay") {
                    index_1 ("0.01, 0.035, 0.1225, 0.4286, 1.5");
                    index_2 ("0.0005, 0.002, 0.008, 0.0334, 0.1355");
                    values ("0.3000, 0.3010, 0.3020, 0.3030, 0.3040", \
                        "0.3100, 0.3110, 0.3120, 0.3130, 0.3140", \
                        "0.3200, 0.3210, 0.3220, 0.3230, 0.3240", \
                        "0.3300, 0.3310, 0.3320, 0.3330, 0.3340", \
                        "0.3400, 0.3410, 0.3420, 0.3430, 0.3440");
                }
                timing_sense : "negative_unate";
            }
        }
    }
}
