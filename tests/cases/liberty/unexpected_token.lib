library ("tavel_test_unexpected_token") {
    cell ("tavel_test_inv") {
        area : : 3.7536000000;
    }
}
