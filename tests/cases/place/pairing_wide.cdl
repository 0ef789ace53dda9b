* Two inverters on one input, one at the kit's _1 output widths, whose shared
* supplies may not take the narrow pitch
.SUBCKT place_pairing_wide A VGND VNB VPB VPWR Y1 Y2
MP0 Y1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MP1 Y2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
MN0 Y2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN1 Y1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS place_pairing_wide
