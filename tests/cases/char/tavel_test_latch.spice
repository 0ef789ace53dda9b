* A copy of an extraction of tavel_cfglat_1 by Magic, renamed tavel_test_latch for the tests
.subckt tavel_test_latch D WE VGND VNB VPB VPWR Q
X0 sb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1722 pd=1.66 as=0.0588 ps=0.7 w=0.42 l=0.15
X1 s WE kp VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=0.95 as=0.1722 ps=1.66 w=0.42 l=0.15
X2 D wen s VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1722 pd=1.66 as=0.1113 ps=0.95 w=0.42 l=0.15
X3 VGND WE wen VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1722 ps=1.66 w=0.42 l=0.15
X4 Q sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.41 pd=2.82 as=0.1838 ps=1.53 w=1 l=0.15
X5 sb s VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1722 pd=1.66 as=0.0588 ps=0.7 w=0.42 l=0.15
X6 VGND sb kn VNB sky130_fd_pr__nfet_01v8 ad=0.14005 pd=1.18 as=0.1722 ps=1.66 w=0.42 l=0.15
X7 s WE D VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=0.95 as=0.1722 ps=1.66 w=0.42 l=0.15
X8 kn wen s VNB sky130_fd_pr__nfet_01v8 ad=0.1722 pd=1.66 as=0.1113 ps=0.95 w=0.42 l=0.15
X9 VPWR WE wen VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0588 pd=0.7 as=0.1722 ps=1.66 w=0.42 l=0.15
X10 VPWR sb kp VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1838 pd=1.53 as=0.1722 ps=1.66 w=0.42 l=0.15
X11 Q sb VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2665 pd=2.12 as=0.14005 ps=1.18 w=0.65 l=0.15
Cw0 D VGND 3.346e-17
Cw1 D VNB 7.062e-17
Cw2 D VPB 5.658e-17
Cw3 D VPWR 7.191e-17
Cw4 D WE 8.835e-17
Cw5 D kp 5.163e-17
Cw6 D s 1.7498e-16
Cw7 D wen 1.6731e-16
Cw8 Q VGND 9.925e-17
Cw9 Q VNB 8.807e-17
Cw10 Q VPB 1.938e-17
Cw11 Q VPWR 5.642e-17
Cw12 Q kp 1.32e-18
Cw13 Q s 1.19e-18
Cw14 Q sb 1.0804e-16
Cw15 VGND VNB 6.7761e-16
Cw16 VGND VPB 1.108e-17
Cw17 VGND VPWR 3.588e-17
Cw18 VGND WE 2.022e-17
Cw19 VGND kn 1.0098e-16
Cw20 VGND kp 1.55e-18
Cw21 VGND s 2.1759e-16
Cw22 VGND sb 2.9186e-16
Cw23 VGND wen 2.2788e-16
Cw24 VNB VPB 1.22494e-15
Cw25 VNB VPWR 5.3985e-16
Cw26 VNB WE 2.3255e-16
Cw27 VNB kn 4.991e-17
Cw28 VNB kp 2.219e-17
Cw29 VNB s 1.9188e-16
Cw30 VNB sb 2.3994e-16
Cw31 VNB wen 1.2915e-16
Cw32 VPB VPWR 1.6618e-16
Cw33 VPB WE 1.7444e-16
Cw34 VPB kn 4.63e-18
Cw35 VPB kp 4.017e-17
Cw36 VPB s 1.51e-16
Cw37 VPB sb 1.8495e-16
Cw38 VPB wen 1.0875e-16
Cw39 VPWR WE 3.884e-17
Cw40 VPWR kn 5.8e-18
Cw41 VPWR kp 5.2239e-16
Cw42 VPWR s 7.82e-17
Cw43 VPWR sb 1.3655e-16
Cw44 VPWR wen 4.979e-17
Cw45 WE kn 4.1e-17
Cw46 WE kp 2.355e-17
Cw47 WE s 7.0522e-16
Cw48 WE sb 1.435e-17
Cw49 WE wen 2.0915e-16
Cw50 kn s 9.782e-17
Cw51 kn sb 2.1405e-16
Cw52 kn wen 2.346e-16
Cw53 kp s 2.8252e-16
Cw54 kp sb 9.274e-17
Cw55 kp wen 1.815e-17
Cw56 s sb 1.1293e-16
Cw57 s wen 2.282e-16
Cw58 sb wen 1.425e-17
.ends tavel_test_latch
