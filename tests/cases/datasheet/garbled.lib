/* A nand2_1 on a 3 by 3 grid whose entries tell their row and column
   apart, cut off inside a group. */
library ("whisk_sc8t__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit (1.0000000000, "pf");
    nom_temperature : 25.0;
    nom_voltage : 1.80;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.80;
        temperature : 25.0;
    }
    cell ("whisk_sc8t__nand2_1") {
        leakage_power () {
            value : 0.004;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.002;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.009;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.001;
            when : "A&B";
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
            rise_capacitance : 0.0024;
        }
        pin ("B") {
            capacitance : 0.0022;
            direction : "input";
            fall_capacitance : 0.0023;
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
