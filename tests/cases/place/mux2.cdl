* Transmission-gate 2:1 mux with select and output inverters
.SUBCKT place_mux2 A0 A1 S VGND VNB VPB VPWR X
MN0 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP0 SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MN1 M SB A0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP1 M S A0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MN2 M S A1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP2 M SB A1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MN3 X M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP3 X M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS place_mux2
