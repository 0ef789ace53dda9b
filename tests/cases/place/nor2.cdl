* Two-input NOR
.SUBCKT place_nor2 A B VGND VNB VPB VPWR Y
MP0 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MP1 Y B mid VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS place_nor2
