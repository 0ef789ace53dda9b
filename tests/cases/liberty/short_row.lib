library ("tavel_test_short_row") {
    cell ("tavel_test_inv") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2_3") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0130000000, 0.1565650000");
                    values("0.0301000000, 0.0702000000, 0.5103000000", \
                        "0.2104000000, 0.2905000000");
                }
            }
        }
    }
}
