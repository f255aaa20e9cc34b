* Sleepy-keeper NAND2 schematic, after "LPSR: Novel Low Power State Retention Technique for CMOS
* VLSI Design", section 2: a pfet sleep device with an nfet keeper gated by Y in the pull-up, and
* an nfet sleep device with a pfet keeper gated by Y in the pull-down. SLP drives the pfet sleep
* device and SLPB the nfet one, as in the LPSR gates. Written apart from the layout.

.subckt keeper_nand2_1 A B SLP SLPB VGND VNB VPB VPWR Y

* pull-up: sleep device and keeper
XP1 VP SLP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XN1 VPWR Y VP VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* logic
XP2 Y A VP VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XP3 Y B VP VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XN2 Y B n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 n1 A VG VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* pull-down: sleep device and keeper
XN4 VG SLPB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP4 VGND Y VG VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

.ends
