/* A latch state holding Q = 1 against D = 0, which an operating point does
   not reach from a nodeset on Q, for the leakage check's test */
library (latch) {
    cell ("tavel_test_latch") {
        leakage_power () {
            value : 0.0110647;
            when : "!D&!WE&Q";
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
