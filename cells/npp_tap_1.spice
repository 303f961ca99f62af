* npp_tap_1: n tap ties VPB to VPWR, p tap ties VNB to VGND
.subckt npp_tap_1 VGND VNB VPB VPWR
.ends
