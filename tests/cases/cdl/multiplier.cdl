* m=2 in place of two devices
.SUBCKT tavel_test_mult A Y VGND VNB
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
.ENDS
