library ("tavel_test_missing_semicolon") {
    delay_model : "table_lookup";
    cell ("tavel_test_inv") {
        area : 3.7536000000
        pin ("A") {
            direction : "input";
        }
    }
}
