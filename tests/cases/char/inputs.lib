/* Input pins of a nand2_1 with an internal_power group on each, whose
   entries tell their slew and edge apart */
library ("whisk_sc8t__tt_025C_1v80") {
    cell ("whisk_sc8t__nand2_1") {
        pin ("A") {
            direction : "input";
            internal_power () {
                fall_power ("power_3") {
                    index_1 ("0.01, 0.05, 0.4");
                    values ("0.0041, 0.0042, 0.0043");
                }
                rise_power ("power_3") {
                    index_1 ("0.01, 0.05, 0.4");
                    values ("-0.0031, -0.0032, -0.0033");
                }
                when : "!B";
            }
        }
        pin ("B") {
            direction : "input";
            internal_power () {
                fall_power ("power_3") {
                    index_1 ("0.01, 0.05, 0.4");
                    values ("0.0051, 0.0052, 0.0053");
                }
                rise_power ("power_3") {
                    index_1 ("0.01, 0.05, 0.4");
                    values ("-0.0061, -0.0062, -0.0063");
                }
            }
        }
    }
}
