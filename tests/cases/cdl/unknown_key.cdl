* nf is not a parameter the reader accepts
.SUBCKT tavel_test_nf A Y VGND VNB
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2
.ENDS
