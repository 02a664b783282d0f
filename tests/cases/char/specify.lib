library (specify_test) {
    cell (SI_TEST_FLOP) {
        pin (CLK) {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint (width_template) {
                    values ("0.25, 0.2, 0.1");
                }
                fall_constraint (width_template) {
                    values ("0.1, 0.26, 0.2");
                }
            }
        }
        pin (D) {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_template) {
                    values ("0.01, 0.02", "0.03, 0.09");
                }
                fall_constraint (constraint_template) {
                    values ("0.05, 0.02", "0.01, 0.04");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_template) {
                    values ("0.08, 0.02", "-0.01, 0.01");
                }
                fall_constraint (constraint_template) {
                    values ("0.01, 0.02", "0.03, 0.04");
                }
            }
        }
        pin (RN) {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : recovery_rising;
                rise_constraint (constraint_template) {
                    values ("0.07, 0.02", "0.03, -0.04");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : removal_rising;
                rise_constraint (constraint_template) {
                    values ("-0.07, 0.06", "0.03, 0.04");
                }
            }
        }
        pin (Q) {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise (delay_template) {
                    values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9");
                }
                cell_fall (delay_template) {
                    values ("0.9, 0.8, 0.7", "0.6, 0.4, 0.3", "0.2, 0.1, 0.05");
                }
            }
            timing () {
                related_pin : "RN";
                timing_type : clear;
                cell_fall (delay_template) {
                    values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.4", "0.3, 0.4, 0.5");
                }
            }
        }
    }
    cell (SI_TEST_SETUP) {
        pin (D) {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_template) {
                    values ("0.01, 0.02", "0.03, 0.09");
                }
                fall_constraint (constraint_template) {
                    values ("0.05, 0.02", "0.01, 0.04");
                }
            }
        }
    }
    cell (SI_TEST_SKEW) {
        pin (Q) {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_type : skew_rising;
                cell_rise (delay_template) {
                    values ("0.1");
                }
            }
        }
    }
}
