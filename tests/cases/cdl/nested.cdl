* subckt opened inside another
.SUBCKT tavel_test_outer A Y VGND VNB
.SUBCKT tavel_test_inner A Y VGND VNB
.ENDS
.ENDS
