/* A nand2_1 on a 3 by 3 grid whose entries tell their row and column
   apart, with no timing or internal_power group. */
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
        }
    }
}
