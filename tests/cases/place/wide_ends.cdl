* Two buffers on one input, each ending in an inverter at the kit's _1 output
* widths; placed as two groups, the join must put both wide inverters at the
* cell ends so that A crosses neither
.SUBCKT place_wide_ends A VGND VNB VPB VPWR Y Z
MP1 p A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MN1 p A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP2 Y p VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
MN2 Y p VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP3 q A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MN3 q A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP4 Z q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
MN4 Z q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS place_wide_ends
