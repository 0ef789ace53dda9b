* Signal nets shared in both rows, Y above and the port Q below
.SUBCKT place_signal_both G1 G2 X Z Y W Q VGND VNB VPB VPWR
MP1 Y G1 X VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MP2 Z G2 Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MN1 Q G1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN2 W G2 Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS place_signal_both
