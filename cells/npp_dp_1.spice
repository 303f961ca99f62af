* npp_dp_1: dual-Vt domino inverted P on both rails, Y = A.B + A_N.B_N
.subckt npp_dp_1 A A_N B B_N CLK VGND VNB VPB VPWR Y
* precharge and keeper, high Vt
XMPC X CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPK X K VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* evaluation stacks A.B and A_N.B_N between F and ground, three clocked foot fingers
* between X and F, low Vt
XMN1 F A P1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMN2 P1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMN3 F A_N P2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMN4 P2 B_N VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMNF X CLK F VNB sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15
* output stage, six pull-up fingers, two low-Vt pull-down stacks; the clocked nfets next to Y hold Y while CLK is low
XMPO Y X VPWR VPB sky130_fd_pr__pfet_01v8 w=6.96 l=0.15
XMNC Y CLK M VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMNO M X VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMNC2 Y CLK M2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMNO2 M2 X VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
* capacitors on Y, so the clock edges move a held Y less
XMCP VPWR Y VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=1.2
XMCN VGND Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=1.2
* keeper inverter
XMPI K X VPWR VPB sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
XMNI K X VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
.ends
