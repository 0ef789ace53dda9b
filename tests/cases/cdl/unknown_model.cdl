* unknown model: a 5 V nfet the template does not draw
.SUBCKT tavel_test_hv A Y VGND VNB
MN0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.15
.ENDS
