library ("tavel_test_extra_brace") {
    cell ("tavel_test_inv") {
        pin ("A") {
            direction : "input";
        }
        }
    }
}
