* a continuation line with nothing before it
+ VGND VNB VPB VPWR
.SUBCKT tavel_test_lone A Y VGND VNB
.ENDS
