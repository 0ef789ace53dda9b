* device line without its bulk
.SUBCKT tavel_test_short A Y VGND VNB
MN0 Y A VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
