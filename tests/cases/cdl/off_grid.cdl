* width 0.425 um, off the 10 nm grid
.SUBCKT tavel_test_grid A Y VGND VNB
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.425 l=0.15
.ENDS
