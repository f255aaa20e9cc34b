* always-on buffer: two inverters whose pfet sources are on KAPWR; the pfet bodies stay on the
* row's nwell (VPB) and the cell has no tap, as in the kit's lpflow_clkbufkapwr_1. Written apart
* from the layout.

.subckt aobuf_1 A VGND VNB VPB VPWR KAPWR X
XP1 n1 A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 X n1 KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
