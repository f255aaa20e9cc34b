* tie cell: HI is pulled up by a pfet whose gate is LO, and LO is pulled down by an nfet whose
* gate is HI, so each output has a device of its own and no gate sits on a rail. Written apart
* from the layout.

.subckt tie_1 VGND VNB VPB VPWR HI LO
XP1 HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
