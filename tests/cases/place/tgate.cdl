* Transmission gate with its own select inverter
.SUBCKT place_tgate A S VGND VNB VPB VPWR Z
MN0 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP0 SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MN1 Z S A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP1 Z SB A VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS place_tgate
