* LPSR inverter schematic, with the leakage-control blocks of the LPSR NAND2 (after "LPSR: Novel
* Low Power State Retention Technique for CMOS VLSI Design", section 3.1): a pfet gated by SLP in
* parallel with an nfet gated by SLPB, once between VPWR and VP and once between VG and VGND.
* Written apart from the layout.

.subckt lpsr_inv_1 A SLP SLPB VGND VNB VPB VPWR Y

* pull-up leakage control
XP1A VP SLP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XP1B VP SLP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XN1 VPWR SLPB VP VNB sky130_fd_pr__special_nfet_01v8 w=0.385 l=0.15

* logic
XP2 Y A VP VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XN2 Y A VG VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* pull-down leakage control
XN3 VG SLPB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP3 VGND SLP VG VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15

.ends
