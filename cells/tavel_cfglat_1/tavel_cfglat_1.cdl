* tavel_cfglat_1: static configuration latch with write enable
*
* Transparent while WE = 1, holding while WE = 0. D reaches the storage node
* s through a transmission gate (nfet on WE, pfet on the internal wen). The
* forward inverter gives sb = !s; the clocked keeper drives s = !sb while WE
* = 0 and is off while WE = 1, so the gate never writes against it. The
* output inverter drives Q = !sb and keeps Q off the storage node. It is
* drawn at the widths of sky130_fd_sc_hd__dlxtp_1's output stage (nfet 0.65
* um, pfet 1.00 um); every other device has the least width, 0.42 um.
*
*   WE D | s  Q
*   1  0 | 0  0      write 0
*   1  1 | 1  1      write 1
*   0  x | s  s      hold
*
* The keeper's clocked devices sit next to s, its sb-gated devices next to
* the rails (stack nodes kn and kp).

.SUBCKT tavel_cfglat_1 D WE VGND VNB VPB VPWR Q
*.PININFO D:I WE:I VGND:I VNB:I VPB:I VPWR:I Q:O
* enable inverter
MNW wen WE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPW wen WE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* transmission gate
MNT D WE s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPT D wen s VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* forward inverter
MNF sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPF sb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* clocked keeper
MNK1 kn sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MNK2 s wen kn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPK1 kp sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPK2 s WE kp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
MNO Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MPO Q sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.ENDS tavel_cfglat_1
