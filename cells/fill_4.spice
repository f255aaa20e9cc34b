* filler of 4 sites: no devices

.subckt fill_4 VGND VNB VPB VPWR
.ends
