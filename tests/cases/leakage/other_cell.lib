/* Leakage of another cell only, for the leakage check's test */
library (other) {
    cell ("tavel_cma_1") {
        leakage_power () {
            value : 0.0055;
            when : "!A&!B&!CIN";
        }
    }
}
