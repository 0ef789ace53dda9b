* Two chains with no net in common, so every order breaks the diffusion once
.SUBCKT place_break G1 G2 G3 P1 P2 P4 P5 N1 N2 N4 N5 VGND VNB VPB VPWR
MP1 P2 G1 P1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MP2 P4 G2 P2B VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MP3 P5 G3 P4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MN1 N2 G1 N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN2 N4 G2 N2B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN3 N5 G3 N4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS place_break
