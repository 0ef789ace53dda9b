* tavel_cma_1: conventional mirror adder
*
* The thesis ("Assessing approximate arithmetic designs in the presence of
* process variations and voltage scaling", chapter 2) gives the mirror adder as
* a transistor figure. The pull-up network mirrors the pull-down network device
* for device.
*
*   carry bar = !(A & B + CIN & (A + B))              10 devices
*   sum bar   = !(A & B & CIN + carry bar & (A + B + CIN))  14 devices
*   COUT = !carry bar, SUM = !sum bar                  2 inverters
*
*   A B CIN | SUM COUT
*   0 0 0   |  0   0
*   0 0 1   |  1   0
*   0 1 0   |  1   0
*   0 1 1   |  0   1
*   1 0 0   |  1   0
*   1 0 1   |  0   1
*   1 1 0   |  0   1
*   1 1 1   |  1   1

.SUBCKT tavel_cma_1 A B CIN VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
* carry stage
MNC1 nc1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MNC2 nc1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MNC3 cb CIN nc1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MNC4 cb A nc2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MNC5 nc2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPC1 pc1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPC2 pc1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPC3 cb CIN pc1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPC4 cb A pc2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPC5 pc2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* sum stage
MNS1 ns1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MNS2 ns1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MNS3 ns1 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MNS4 sb cb ns1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MNS5 sb CIN ns2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MNS6 ns2 B ns3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MNS7 ns3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPS1 ps1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPS2 ps1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPS3 ps1 CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPS4 sb cb ps1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPS5 sb CIN ps2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPS6 ps2 B ps3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPS7 ps3 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverters
MNO1 COUT cb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MPO1 COUT cb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
MNO2 SUM sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MPO2 SUM sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.ENDS tavel_cma_1
