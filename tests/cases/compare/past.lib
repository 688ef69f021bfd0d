/* The stated slew of ours.lib lies 0.3% below the first index point here */
library ("past") {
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
                    index_1 ("0.0351, 0.2, 0.6");
                    index_2 ("0.0005, 0.002, 0.01");
                    values ("4.6000, 4.6010, 4.6020", \
                        "4.6100, 4.6110, 4.6120", \
                        "4.6200, 4.6210, 4.6220");
                }
                related_pin : "A";
                rise_power ("delay") {
                    index_1 ("0.0351, 0.2, 0.6");
                    index_2 ("0.0005, 0.002, 0.01");
                    values ("4.5000, 4.5010, 4.5020", \
                        "4.5100, 4.5110, 4.5120", \
                        "4.5200, 4.5210, 4.5220");
                }
            }
            timing () {
                cell_fall ("delay") {
                    index_1 ("0.0351, 0.2, 0.6");
                    index_2 ("0.0005, 0.002, 0.01");
                    values ("4.2000, 4.2010, 4.2020", \
                        "4.2100, 4.2110, 4.2120", \
                        "4.2200, 4.2210, 4.2220");
                }
                cell_rise ("delay") {
                    index_1 ("0.0351, 0.2, 0.6");
                    index_2 ("0.0005, 0.002, 0.01");
                    values ("4.1000, 4.1010, 4.1020", \
                        "4.1100, 4.1110, 4.1120", \
                        "4.1200, 4.1210, 4.1220");
                }
                fall_transition ("delay") {
                    index_1 ("0.0351, 0.2, 0.6");
                    index_2 ("0.0005, 0.002, 0.01");
                    values ("4.4000, 4.4010, 4.4020", \
                        "4.4100, 4.4110, 4.4120", \
                        "4.4200, 4.4210, 4.4220");
                }
                related_pin : "A";
                rise_transition ("delay") {
                    index_1 ("0.0351, 0.2, 0.6");
                    index_2 ("0.0005, 0.002, 0.01");
                    values ("4.3000, 4.3010, 4.3020", \
                        "4.3100, 4.3110, 4.3120", \
                        "4.3200, 4.3210, 4.3220");
                }
                timing_sense : "negative_unate";
            }
        }
    }
}
