* nfet drawn at L = 0.18 um
.SUBCKT tavel_test_length A Y VGND VNB
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ENDS
