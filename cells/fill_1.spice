* filler of 1 sites: no devices

.subckt fill_1 VGND VNB VPB VPWR
.ends
