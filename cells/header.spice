* header switch: four 1.00 um fingers of pfet_01v8_hvt between VPWR and VIRTPWR, gate SLEEP;
* the body is the row's nwell (VPB). Written apart from the layout.

.subckt header_1 SLEEP VGND VNB VPB VPWR VIRTPWR
XP1 VIRTPWR SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XP2 VIRTPWR SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XP3 VIRTPWR SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XP4 VIRTPWR SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.ends
