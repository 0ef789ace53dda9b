* pfet at 1.01 um
.SUBCKT tavel_test_pfet A Y VPWR VPB
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.01 l=0.15
.ENDS
