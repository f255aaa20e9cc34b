LPSR NAND2 retention edges: output level after a stated settling time
* retention 1 (SLP=0, SLPB=0): Y high for 1 us, then A rises and Y falls towards its low level
* retention 0 (SLP=1, SLPB=1): Y low for 1 us, then A falls and Y rises towards its high level
* levels are printed as fractions of vdd, 5, 50 and 500 ns after the input edge, into 5 fF

vpwr VPWR 0 {vdd}
vgnd VGND 0 0
vpb VPB 0 {vdd}
vnb VNB 0 0

* retention 1
vslp1 SLP1 0 0
vslpb1 SLPB1 0 0
vb1 B1 0 {vdd}
va1 A1 0 pwl(0 0 1u 0 1.00005u {vdd})
cl1 Y1 0 5f
xfall A1 B1 SLP1 SLPB1 VGND VNB VPB VPWR Y1 lpsr_nand2_1

* retention 0
vslp0 SLP0 0 {vdd}
vslpb0 SLPB0 0 {vdd}
vb0 B0 0 {vdd}
va0 A0 0 pwl(0 {vdd} 1u {vdd} 1.00005u 0)
cl0 Y0 0 5f
xrise A0 B0 SLP0 SLPB0 VGND VNB VPB VPWR Y0 lpsr_nand2_1

.tran 0.1n 1.5u
.control
run
meas tran ret1_high_before find v(y1) at=0.999u
meas tran ret1_fall_5ns find v(y1) at=1.005u
meas tran ret1_fall_50ns find v(y1) at=1.05u
meas tran ret1_fall_500ns find v(y1) at=1.5u
meas tran ret0_low_before find v(y0) at=0.999u
meas tran ret0_rise_5ns find v(y0) at=1.005u
meas tran ret0_rise_50ns find v(y0) at=1.05u
meas tran ret0_rise_500ns find v(y0) at=1.5u
let supply = v(vpwr)[0]
let ret1_5 = ret1_fall_5ns / supply
let ret1_50 = ret1_fall_50ns / supply
let ret1_500 = ret1_fall_500ns / supply
let ret0_5 = ret0_rise_5ns / supply
let ret0_50 = ret0_rise_50ns / supply
let ret0_500 = ret0_rise_500ns / supply
print ret1_5 ret1_50 ret1_500 ret0_5 ret0_50 ret0_500
.endc
.end
