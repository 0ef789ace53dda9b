/* A setup of 0.031 ns, just short of the latch's own, for the setup check's test */
library (setup) {
    time_unit : "1ns";
    cell ("tavel_test_latch") {
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "WE";
        }
        pin ("D") {
            direction : "input";
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.5, 9.0, 9.0", \
                        "9.0, 9.0, 9.0", \
                        "9.0, 9.0, 9.0");
                }
                related_pin : "WE";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.5, 9.0, 9.0", \
                        "9.0, 9.0, 9.0", \
                        "9.0, 9.0, 9.0");
                }
                timing_type : "hold_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("9.0, 9.0, 9.0", \
                        "9.0, 9.0, 9.0", \
                        "9.0, 9.0, 9.0");
                }
                related_pin : "WE";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.031, 9.0, 9.0", \
                        "9.0, 9.0, 9.0", \
                        "9.0, 9.0, 9.0");
                }
                timing_type : "setup_falling";
            }
        }
        pin ("WE") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
