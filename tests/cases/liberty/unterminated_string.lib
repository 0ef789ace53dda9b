library ("tavel_test_unterminated_string") {
    cell ("tavel_test_inv") {
        pin ("Y") {
            direction : "output";
            function : "(!A);
        }
    }
}
