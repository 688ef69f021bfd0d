/* The stated point of ours.lib lies between index points here */
library ("coarse") {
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
            value : 0.0001;
            when : "!A";
        }
        leakage_power () {
            value : 0.0021;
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
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.004, 0.01");
                    values ("3.6000, 3.6010, 3.6020", \
                        "3.6100, 3.6110, 3.6120", \
                        "3.6200, 3.6210, 3.6220");
                }
                related_pin : "A";
                rise_power ("delay") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.004, 0.01");
                    values ("3.5000, 3.5010, 3.5020", \
                        "3.5100, 3.5110, 3.5120", \
                        "3.5200, 3.5210, 3.5220");
                }
            }
            timing () {
                cell_fall ("delay") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.004, 0.01");
                    values ("3.2000, 3.2010, 3.2020", \
                        "3.2100, 3.2110, 3.2120", \
                        "3.2200, 3.2210, 3.2220");
                }
                cell_rise ("delay") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.004, 0.01");
                    values ("3.1000, 3.1010, 3.1020", \
                        "3.1100, 3.1110, 3.1120", \
                        "3.1200, 3.1210, 3.1220");
                }
                fall_transition ("delay") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.004, 0.01");
                    values ("3.4000, 3.4010, 3.4020", \
                        "3.4100, 3.4110, 3.4120", \
                        "3.4200, 3.4210, 3.4220");
                }
                related_pin : "A";
                rise_transition ("delay") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.004, 0.01");
                    values ("3.3000, 3.3010, 3.3020", \
                        "3.3100, 3.3110, 3.3120", \
                        "3.3200, 3.3210, 3.3220");
                }
                timing_sense : "negative_unate";
            }
        }
    }
}
