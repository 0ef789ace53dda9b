* tavel_lutmx4_1: 4:1 LUT stage of the logic element
*
* X = A[S1 S0], S1 the high bit. Each data input drives only its own
* inverter, so a truth bit never sees the tree. Two levels of transmission
* gates pick one inverted bit, S0 in the first level and S1 in the second,
* each with an internal complement, and one inverter at the widths of
* sky130_fd_sc_hd__mux4_1's output stage (nfet 0.65 um, pfet 1.00 um)
* restores the sense and drives X.
*
*   S1 S0 | X
*   0  0  | A0
*   0  1  | A1
*   1  0  | A2
*   1  1  | A3

.SUBCKT tavel_lutmx4_1 A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X
*.PININFO A0:I A1:I A2:I A3:I S0:I S1:I VGND:I VNB:I VPB:I VPWR:I X:O
* data inverters
MNI0 a0n A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPI0 a0n A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MNI1 a1n A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPI1 a1n A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MNI2 a2n A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPI2 a2n A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MNI3 a3n A3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPI3 a3n A3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* select inverters
MNS0 s0n S0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPS0 s0n S0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MNS1 s1n S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPS1 s1n S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* first level, S0
MNT0 a0n s0n m0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPT0 a0n S0 m0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MNT1 a1n S0 m0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPT1 a1n s0n m0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MNT2 a2n s0n m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPT2 a2n S0 m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MNT3 a3n S0 m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPT3 a3n s0n m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* second level, S1
MNU0 m0 s1n y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPU0 m0 S1 y VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MNU1 m1 S1 y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPU1 m1 s1n y VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
MNO X y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MPO X y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.ENDS tavel_lutmx4_1
