* continuation: ports and parameters carried on '+' lines
.SUBCKT tavel_test_nand2 A B Y
+ VGND VNB VPB VPWR
MN0 Y A mid VNB sky130_fd_pr__nfet_01v8
+ w = 0.84 l = 0.15
* a comment between continuation lines is skipped
+ m=1
MN1 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
