library (hand) {
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, pf);
    power_lut_template (slew_template) {
        variable_1 : input_transition_time;
        index_1 ("1, 2");
    }
    cell (HAND_FLOP) {
        pin (D) {
            direction : input;
        }
        pin (CLK) {
            direction : input;
            clock : true;
            internal_power () {
                rise_power (slew_template) {
                    index_1 ("0.01, 0.05");
                    values ("0.010, 0.020");
                }
                fall_power (slew_template) {
                    index_1 ("0.01, 0.05");
                    values ("0.030, 0.034");
                }
            }
        }
    }
    cell (OTHER_FLOP) {
        pin (CLK) {
            direction : input;
        }
    }
}
