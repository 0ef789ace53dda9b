* route_wide_and: a NAND2 at the least widths driving an output inverter at
* the kit's _1 widths (nfet 0.65 um, pfet 1.00 um)
.SUBCKT route_wide_and A B VGND VNB VPB VPWR X
MN1 n1 A m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN2 m1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MP2 n1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MN3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.ENDS route_wide_and
