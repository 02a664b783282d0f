library ("units") {
    time_unit : "1ps";
    voltage_unit : "1mV";
    capacitive_load_unit (1, ff);
    power_lut_template ("slew_template") {
        variable_1 : "input_transition_time";
        index_1 ("10, 50");
    }
    cell ("HAND_FLOP") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
            internal_power () {
                fall_power ("slew_template") {
                    values ("3.0e7, 3.4e7");
                }
                rise_power ("slew_template") {
                    values ("1.0e7, 2.0e7");
                }
            }
        }
    }
}
