* the same subckt twice
.SUBCKT tavel_test_same A Y VGND VNB
.ENDS
.SUBCKT tavel_test_same A Y VGND VNB
.ENDS
