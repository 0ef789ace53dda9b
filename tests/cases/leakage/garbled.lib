/* A leakage_power group without its when, for the leakage check's test */
library (garbled) {
    cell ("tavel_ama1_1") {
        leakage_power () {
            value : 0.0029;
        }
    }
}
