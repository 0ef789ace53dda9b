* nfet bulk tied to VGND instead of VNB
.SUBCKT tavel_test_bulk A Y VGND VNB
MN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
