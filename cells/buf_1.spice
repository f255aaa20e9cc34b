* buffer: two inverters with the kit's buf_1 widths. Written apart from the layout.

.subckt buf_1 A VGND VNB VPB VPWR X

* input stage
XP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15

* output stage
XP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15

.ends
