library (window_test) {
    time_unit : "1ns";
    define (metastability_tau, cell, float);
    define (metastability_window, cell, float);
    define (metastability_window_delay, cell, float);
    cell (SI_INV_X1) {
        area : 4.692;
    }
    cell (SI_SYNC2_X1) {
        area : 79.764;
        metastability_tau : 0.031;
        metastability_window : SI_SYNC2_X1_WINDOW;
        metastability_window_delay : SI_SYNC2_X1_DELAY;
    }
    cell (SI_SYNC2R_X1) {
        area : 84.456;
        metastability_tau : 0.035;
        metastability_window : SI_SYNC2R_X1_WINDOW;
        metastability_window_delay : SI_SYNC2R_X1_DELAY;
    }
}
