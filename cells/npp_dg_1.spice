* npp_dg_1: dual-Vt domino inverted G from the complement rail, Y = A_N + B_N
.subckt npp_dg_1 A_N B_N CLK VGND VNB VPB VPWR Y
* precharge and keeper, high Vt
XMPC X CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPK X K VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* evaluation network between F and ground, two clocked foot fingers between X and F, low Vt;
* an input that is on keeps its channel at ground in both phases
XMN1 F A_N VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMN2 F B_N VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMNF X CLK F VNB sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
* output stage for the G fanout, four pull-up fingers, two low-Vt pull-down stacks
XMPO Y X VPWR VPB sky130_fd_pr__pfet_01v8 w=4.64 l=0.15
XMNC Y CLK M VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMNO M X VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMNC2 Y CLK M2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMNO2 M2 X VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
* capacitors on Y, so the clock edges move a held Y less
XMCP VPWR Y VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=1.2
XMCN VGND Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.2
* keeper inverter
XMPI K X VPWR VPB sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
XMNI K X VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
