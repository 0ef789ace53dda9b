* tavel_ama1_1: approximate mirror adder 1
*
* The thesis ("Assessing approximate arithmetic designs in the presence of
* process variations and voltage scaling", chapter 2 and appendix) gives AMA1
* as a figure whose drawing is not in the transcript. This topology is
* reconstructed from its appendix listing: transistors were removed from the
* mirror adder until the networks give exactly the table below, and both
* networks are fully complementary.
*
*   carry bar = !(B + A & CIN)               6 devices
*   sum bar   = !(CIN & (carry bar + A & B))  8 devices
*   COUT = !carry bar, SUM = !sum bar         2 inverters
*
*   A B CIN | SUM COUT       exact SUM COUT
*   0 0 0   |  0   0           0    0
*   0 0 1   |  1   0           1    0
*   0 1 0   |  0   1           1    0
*   0 1 1   |  0   1           0    1
*   1 0 0   |  0   0           1    0
*   1 0 1   |  0   1           0    1
*   1 1 0   |  0   1           0    1
*   1 1 1   |  1   1           1    1

.SUBCKT tavel_ama1_1 A B CIN VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
* carry stage
MNC1 cb B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MNC2 cb A nc VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MNC3 nc CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPC1 pc B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPC2 cb A pc VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPC3 cb CIN pc VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* sum stage
MNS1 sb CIN ns VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MNS2 ns cb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MNS3 ns A nab VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MNS4 nab B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPS1 sb CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPS2 sb cb ps VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPS3 ps A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPS4 ps B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverters
MNO1 COUT cb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MPO1 COUT cb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
MNO2 SUM sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MPO2 SUM sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.ENDS tavel_ama1_1
