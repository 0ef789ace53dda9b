* Output Y shared in the p row beside the quiet stack node M in the n row
.SUBCKT place_signal G1 G2 X Z Y W VGND VNB VPB VPWR
MP1 Y G1 X VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MP2 Z G2 Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MN1 M G1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN2 W G2 M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS place_signal
