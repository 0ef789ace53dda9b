* two devices named MN0
.SUBCKT tavel_test_twice A B Y VGND VNB
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
mn0 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
