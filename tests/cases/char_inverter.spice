* npp_clkinv_2 stand-in written for the characteriser's tests, in the form
* that signoff extract writes: devices as X lines, then coupling capacitors
.subckt npp_clkinv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.8 as=0.18 ps=1.8 w=1.28 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.8 as=0.3 ps=2.8 w=2.0 l=0.15
Cw0 A VGND 2.0e-16
Cw1 A Y 1.0e-16
Cw2 Y VGND 3.0e-16
.ends
