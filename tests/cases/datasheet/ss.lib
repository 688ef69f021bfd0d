/* A nand2_1 on a 3 by 3 grid whose entries tell their row and column
   apart, at ss with the leakage states in reverse order. */
library ("whisk_sc8t__ss_100C_1v60") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit (1.0000000000, "pf");
    nom_temperature : 100.0;
    nom_voltage : 1.60;
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.60;
        temperature : 100.0;
    }
    cell ("whisk_sc8t__nand2_1") {
        leakage_power () {
            value : 0.001;
            when : "A&B";
        }
        leakage_power () {
            value : 0.009;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.002;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.004;
            when : "!A&!B";
        }
        area : 3.7536;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("A") {
            capacitance : 0.0023;
            direction : "input";
            fall_capacitance : 0.0022;
            internal_power () {
                fall_power ("power_3") {
                    index_1 ("0.01, 0.05, 0.4");
                    values ("0.003280, 0.003290, 0.003300");
                }
                rise_power ("power_3") {
                    index_1 ("0.01, 0.05, 0.4");
                    values ("-0.002480, -0.002470, -0.002460");
                }
                when : "!B";
            }
            rise_capacitance : 0.0024;
        }
        pin ("B") {
            capacitance : 0.0022;
            direction : "input";
            fall_capacitance : 0.0023;
            internal_power () {
                fall_power ("power_3") {
                    index_1 ("0.01, 0.05, 0.4");
                    values ("0.003360, 0.003370, 0.003380");
                }
                rise_power ("power_3") {
                    index_1 ("0.01, 0.05, 0.4");
                    values ("-0.002560, -0.002550, -0.002540");
                }
                when : "!A";
            }
            rise_capacitance : 0.0021;
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A & B))";
            internal_power () {
                fall_power ("power_3x3") {
                    index_1 ("0.01, 0.05, 0.4");
                    index_2 ("0.001, 0.004, 0.02");
                    values ("-0.001000, -0.000990, -0.000980", \
                        "-0.000900, -0.000890, -0.000880", \
                        "-0.000800, -0.000790, -0.000780");
                }
                related_pin : "A";
                rise_power ("power_3x3") {
                    index_1 ("0.01, 0.05, 0.4");
                    index_2 ("0.001, 0.004, 0.02");
                    values ("0.006000, 0.006010, 0.006020", \
                        "0.006100, 0.006110, 0.006120", \
                        "0.006200, 0.006210, 0.006220");
                }
            }
            internal_power () {
                fall_power ("power_3x3") {
                    index_1 ("0.01, 0.05, 0.4");
                    index_2 ("0.001, 0.004, 0.02");
                    values ("0.004000, 0.004010, 0.004020", \
                        "0.004100, 0.004110, 0.004120", \
                        "0.004200, 0.004210, 0.004220");
                }
                related_pin : "B";
                rise_power ("power_3x3") {
                    index_1 ("0.01, 0.05, 0.4");
                    index_2 ("0.001, 0.004, 0.02");
                    values ("0.011000, 0.011010, 0.011020", \
                        "0.011100, 0.011110, 0.011120", \
                        "0.011200, 0.011210, 0.011220");
                }
            }
            timing () {
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.4");
                    index_2 ("0.001, 0.004, 0.02");
                    values ("0.200000, 0.201000, 0.202000", \
                        "0.210000, 0.211000, 0.212000", \
                        "0.220000, 0.221000, 0.222000");
                }
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.4");
                    index_2 ("0.001, 0.004, 0.02");
                    values ("0.100000, 0.101000, 0.102000", \
                        "0.110000, 0.111000, 0.112000", \
                        "0.120000, 0.121000, 0.122000");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.4");
                    index_2 ("0.001, 0.004, 0.02");
                    values ("0.400000, 0.401000, 0.402000", \
                        "0.410000, 0.411000, 0.412000", \
                        "0.420000, 0.421000, 0.422000");
                }
                related_pin : "A";
                rise_transition ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.4");
                    index_2 ("0.001, 0.004, 0.02");
                    values ("0.300000, 0.301000, 0.302000", \
                        "0.310000, 0.311000, 0.312000", \
                        "0.320000, 0.321000, 0.322000");
                }
                timing_sense : "negative_unate";
            }
            timing () {
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.4");
                    index_2 ("0.001, 0.004, 0.02");
                    values ("0.700000, 0.701000, 0.702000", \
                        "0.710000, 0.711000, 0.712000", \
                        "0.720000, 0.721000, 0.722000");
                }
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.4");
                    index_2 ("0.001, 0.004, 0.02");
                    values ("0.600000, 0.601000, 0.602000", \
                        "0.610000, 0.611000, 0.612000", \
                        "0.620000, 0.621000, 0.622000");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.4");
                    index_2 ("0.001, 0.004, 0.02");
                    values ("0.900000, 0.901000, 0.902000", \
                        "0.910000, 0.911000, 0.912000", \
                        "0.920000, 0.921000, 0.922000");
                }
                related_pin : "B";
                rise_transition ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.4");
                    index_2 ("0.001, 0.004, 0.02");
                    values ("0.800000, 0.801000, 0.802000", \
                        "0.810000, 0.811000, 0.812000", \
                        "0.820000, 0.821000, 0.822000");
                }
                timing_sense : "negative_unate";
            }
        }
    }
}
