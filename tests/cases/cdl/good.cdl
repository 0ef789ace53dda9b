* good: inverter with one nfet and one pfet
.SUBCKT tavel_test_inv A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:I VNB:I VPB:I VPWR:I
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14

XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0u l=0.15u
.ends tavel_test_inv
