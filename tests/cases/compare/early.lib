/* The stated point of ours.lib is the first slew and last load here */
library ("early") {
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
            value : 0.0031;
            when : "A";
        }
        leakage_power () {
            value : 0.0001;
            when : "!A";
        }
        /* a brace in a comment, } , is not counted */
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
                    index_1 ("0.035, 0.2, 0.6");
                    index_2 ("0.0001, 0.0004, 0.0009, 0.0015, 0.002");
                    values ("2.6000, 2.6010, 2.6020, 2.6030, 2.6040", \
                        "2.6100, 2.6110, 2.6120, 2.6130, 2.6140", \
                        "2.6200, 2.6210, 2.6220, 2.6230, 2.6240");
                }
                related_pin : "A";
                rise_power ("delay") {
                    index_1 ("0.035, 0.2, 0.6");
                    index_2 ("0.0001, 0.0004, 0.0009, 0.0015, 0.002");
                    values ("2.5000, 2.5010, 2.5020, 2.5030, 2.5040", \
                        "2.5100, 2.5110, 2.5120, 2.5130, 2.5140", \
                        "2.5200, 2.5210, 2.5220, 2.5230, 2.5240");
                }
            }
            timing () {
                cell_fall ("delay") {
                    index_1 ("0.035, 0.2, 0.6");
                    index_2 ("0.0001, 0.0004, 0.0009, 0.0015, 0.002");
                    values ("2.2000, 2.2010, 2.2020, 2.2030, 2.2040", \
                        "2.2100, 2.2110, 2.2120, 2.2130, 2.2140", \
                        "2.2200, 2.2210, 2.2220, 2.2230, 2.2240");
                }
                cell_rise ("delay") {
                    index_1 ("0.035, 0.2, 0.6");
                    index_2 ("0.0001, 0.0004, 0.0009, 0.0015, 0.002");
                    values ("2.1000, 2.1010, 2.1020, 2.1030, 2.1040", \
                        "2.1100, 2.1110, 2.1120, 2.1130, 2.1140", \
                        "2.1200, 2.1210, 2.1220, 2.1230, 2.1240");
                }
                fall_transition ("delay") {
                    index_1 ("0.035, 0.2, 0.6");
                    index_2 ("0.0001, 0.0004, 0.0009, 0.0015, 0.002");
                    values ("2.4000, 2.4010, 2.4020, 2.4030, 2.4040", \
                        "2.4100, 2.4110, 2.4120, 2.4130, 2.4140", \
                        "2.4200, 2.4210, 2.4220, 2.4230, 2.4240");
                }
                related_pin : "A";
                rise_transition ("delay") {
                    index_1 ("0.035, 0.2, 0.6");
                    index_2 ("0.0001, 0.0004, 0.0009, 0.0015, 0.002");
                    values ("2.3000, 2.3010, 2.3020, 2.3030, 2.3040", \
                        "2.3100, 2.3110, 2.3120, 2.3130, 2.3140", \
                        "2.3200, 2.3210, 2.3220, 2.3230, 2.3240");
                }
                timing_sense : "negative_unate";
            }
        }
    }
}
