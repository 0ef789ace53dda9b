/* A cell whose Liberty lists no input pin, for the leakage check's test */
library (noinputs) {
    cell ("tavel_test_adder") {
        leakage_power () {
            value : 0.0029;
            when : "!A&!B&!CIN";
        }
    }
}
