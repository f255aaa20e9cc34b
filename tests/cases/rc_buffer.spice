* a made-up cell with a known waveform: an ideal follower of A drives Y through 1 kOhm, so with
* the session's load Y is a first-order low-pass of the input ramp
.subckt rc_buffer_1 A VGND VNB VPB VPWR Y
e1 n1 VGND A VGND 1
r1 n1 Y 1k
.ends
