* npp_fill_1: row fill, no devices
.subckt npp_fill_1 VGND VNB VPB VPWR
.ends
