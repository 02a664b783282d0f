library (sitesync__tt_025C_1v80) {
    cell (SI_SYNC2R_X1) {
        pin (Q) {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
            }
            timing () {
                related_pin : "RN";
                timing_type : clear;
                timing_sense : positive_unate;
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.04, 0.12, 0.35, 1");
                    index_2 ("0.0005, 0.0025, 0.008, 0.025, 0.075");
                    values ("0.195095, 0.216306, 0.256362, 0.326903, 0.488106", \
                            "0.203785, 0.224969, 0.265008, 0.335575, 0.496785", \
                            "0.237464, 0.258604, 0.298581, 0.369158, 0.530382", \
                            "0.345862, 0.366918, 0.406767, 0.477342, 0.63865", \
                            "0.60409, 0.631479, 0.680589, 0.753376, 0.914453");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.04, 0.12, 0.35, 1");
                    index_2 ("0.0005, 0.0025, 0.008, 0.025, 0.075");
                    values ("0.0399695, 0.0542023, 0.0798664, 0.130181, 0.325791", \
                            "0.039959, 0.0542015, 0.0798831, 0.130195, 0.325795", \
                            "0.0399551, 0.0542562, 0.0799812, 0.130252, 0.325799", \
                            "0.0400246, 0.0544945, 0.0802575, 0.130308, 0.325805", \
                            "0.0579304, 0.0743309, 0.0966987, 0.134041, 0.326085");
                }
            }
        }
    }
}
