/* A state that leaves input CIN unset, for the leakage check's test */
library (missing) {
    cell ("tavel_test_adder") {
        leakage_power () {
            value : 0.0029;
            when : "!A&!B";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("CIN") {
            direction : "input";
        }
        pin ("COUT") {
            direction : "output";
        }
    }
}
