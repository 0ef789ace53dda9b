/* A latch state that names Q and leaves input WE unset, for the leakage check's test */
library (latch) {
    cell ("tavel_test_latch") {
        leakage_power () {
            value : 0.0043578;
            when : "D&Q";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("WE") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
        }
    }
}
