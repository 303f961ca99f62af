* npp_fill_2: row fill, no devices
.subckt npp_fill_2 VGND VNB VPB VPWR
.ends
