* device without w
.SUBCKT tavel_test_now A Y VGND VNB
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15
.ENDS
