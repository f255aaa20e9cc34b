* filler of 8 sites: no devices

.subckt fill_8 VGND VNB VPB VPWR
.ends
