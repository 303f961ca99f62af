* npp_clkinv_2: clock inverter, two fingers
.subckt npp_clkinv_2 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.28 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.32 l=0.15
.ends
