* Two-input NAND
.SUBCKT place_nand2 A B VGND VNB VPB VPWR Y
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MN0 Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN1 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS place_nand2
