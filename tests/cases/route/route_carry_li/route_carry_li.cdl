* route_carry_li: the carry stage of tavel_ama1_1 with met1 not allowed, so no routing exists
.SUBCKT route_carry_li A B CIN VGND VNB VPB VPWR CB
MNC1 CB B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MNC2 CB A nc VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MNC3 nc CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPC1 pc B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPC2 CB A pc VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPC3 CB CIN pc VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS route_carry_li
