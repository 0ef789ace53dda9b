* nfet at 0.65 um
.SUBCKT tavel_test_nfet A Y VGND VNB
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS
