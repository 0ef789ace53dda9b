* route_fingers: an inverter on two fingers, whose two A columns share a
* supply contact and so sit 0.43 um apart
.SUBCKT route_fingers A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15
.ENDS route_fingers
