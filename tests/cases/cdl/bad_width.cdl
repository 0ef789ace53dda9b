* width with an nm suffix
.SUBCKT tavel_test_unit A Y VGND VNB
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420n l=0.15
.ENDS
