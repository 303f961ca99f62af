* npp_dor4_1: dual-Vt domino OR of four inputs with a clocked output stage
.subckt npp_dor4_1 A1 A2 A3 A4 CLK VGND VNB VPB VPWR Y
* precharge and keeper, high Vt
XMPC X CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPK X K VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* evaluation network between F and ground, two clocked foot fingers between X and F, low Vt;
* an input that is on keeps its channel at ground in both phases
XMN1 F A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN2 F A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN3 F A3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN4 F A4 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMNF X CLK F VNB sky130_fd_pr__nfet_01v8_lvt w=1.48 l=0.15
* output stage, four pull-up fingers, two low-Vt pull-down stacks; the clocked nfets next to Y hold Y while CLK is low
XMPO Y X VPWR VPB sky130_fd_pr__pfet_01v8 w=4.64 l=0.15
XMNC Y CLK M VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMNO M X VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMNC2 Y CLK M2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMNO2 M2 X VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
* capacitors on Y, so the clock edges move a held Y less
XMCP VPWR Y VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=1.2
XMCN VGND Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.2
* keeper inverter, so the keeper is on whenever X is high, whatever Y holds
XMPI K X VPWR VPB sky130_fd_pr__pfet_01v8 w=1.16 l=0.15
XMNI K X VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
.ends
