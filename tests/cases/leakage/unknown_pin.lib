/* A state that names a pin the netlist lacks, for the leakage check's test */
library (unknown) {
    cell ("tavel_test_adder") {
        leakage_power () {
            value : 0.0029;
            when : "!A&!B&!CIN&!D";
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
    }
}
