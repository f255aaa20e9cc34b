* buffer: an inv_1 input stage and an output stage of four inv_1 fingers, with the kit's buf_4
* widths. Written apart from the layout.

.subckt buf_4 A VGND VNB VPB VPWR X

* input stage
XP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* output stage
XP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XP3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XP4 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XP5 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN5 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

.ends
