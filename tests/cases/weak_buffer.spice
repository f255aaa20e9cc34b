* a made-up cell whose output only reaches 0.3 of the input swing, so it never crosses the
* library's thresholds
.subckt weak_buffer_1 A VGND VNB VPB VPWR Y
e1 n1 VGND A VGND 0.3
r1 n1 Y 1k
.ends
