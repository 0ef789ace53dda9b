* AND-OR-invert, Y = !((A1 & A2) | B1)
.SUBCKT place_aoi21 A1 A2 B1 VGND VNB VPB VPWR Y
MP0 pu A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MP1 pu A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MP2 Y B1 pu VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MN0 Y A1 pd VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN1 pd A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS place_aoi21
