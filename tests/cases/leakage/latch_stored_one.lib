/* Leakage of a latch holding Q = 1, for the leakage check's test */
library (latch) {
    cell ("tavel_test_latch") {
        leakage_power () {
            value : 0.0110647;
            when : "!D&!WE&!Q";
        }
        leakage_power () {
            value : 0.0043578;
            when : "D&!WE&Q";
        }
        leakage_power () {
            value : 0.0108673;
            when : "!D&WE&!Q";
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
