library ("tavel_test_unclosed_group") {
    delay_model : "table_lookup";
    cell ("tavel_test_inv") {
        pin ("A") {
            direction : "input";
        }
