* filler of 2 sites: no devices

.subckt fill_2 VGND VNB VPB VPWR
.ends
