LPSR inverter retention edges: crossings of the library thresholds after the input edge
* retention 1 (SLP=0, SLPB=0): Y high for 1 us, then A rises and Y falls through 60, 50 and 40%
* retention 0 (SLP=1, SLPB=1): Y low for 1 us, then A falls and Y rises through 40, 50 and 60%
* the input edge takes 50 ps and the load is 5 fF
* printed: each crossing in ns after the input passes half the supply, and Y 50 ns after the
* input edge as a fraction of vdd

vpwr VPWR 0 {vdd}
vgnd VGND 0 0
vpb VPB 0 {vdd}
vnb VNB 0 0

* retention 1
vslp1 SLP1 0 0
vslpb1 SLPB1 0 0
va1 A1 0 pwl(0 0 1u 0 1.00005u {vdd})
cl1 Y1 0 5f
xfall A1 SLP1 SLPB1 VGND VNB VPB VPWR Y1 lpsr_inv_1

* retention 0
vslp0 SLP0 0 {vdd}
vslpb0 SLPB0 0 {vdd}
va0 A0 0 pwl(0 {vdd} 1u {vdd} 1.00005u 0)
cl0 Y0 0 5f
xrise A0 SLP0 SLPB0 VGND VNB VPB VPWR Y0 lpsr_inv_1

.tran 0.1n 3u
.control
run
let supply = v(vpwr)[0]
let half = 0.5 * supply
let low = 0.4 * supply
let high = 0.6 * supply
meas tran ret1_cross_60 trig v(a1) val=$&half rise=1 targ v(y1) val=$&high fall=1
meas tran ret1_cross_50 trig v(a1) val=$&half rise=1 targ v(y1) val=$&half fall=1
meas tran ret1_cross_40 trig v(a1) val=$&half rise=1 targ v(y1) val=$&low fall=1
meas tran ret0_cross_40 trig v(a0) val=$&half fall=1 targ v(y0) val=$&low rise=1
meas tran ret0_cross_50 trig v(a0) val=$&half fall=1 targ v(y0) val=$&half rise=1
meas tran ret0_cross_60 trig v(a0) val=$&half fall=1 targ v(y0) val=$&high rise=1
meas tran ret1_at_50ns find v(y1) at=1.05u
meas tran ret0_at_50ns find v(y0) at=1.05u
let ret1_fall_60_ns = ret1_cross_60 * 1e9
let ret1_fall_50_ns = ret1_cross_50 * 1e9
let ret1_fall_40_ns = ret1_cross_40 * 1e9
let ret0_rise_40_ns = ret0_cross_40 * 1e9
let ret0_rise_50_ns = ret0_cross_50 * 1e9
let ret0_rise_60_ns = ret0_cross_60 * 1e9
let ret1_50 = ret1_at_50ns / supply
let ret0_50 = ret0_at_50ns / supply
print ret1_fall_60_ns ret1_fall_50_ns ret1_fall_40_ns ret0_rise_40_ns ret0_rise_50_ns ret0_rise_60_ns
print ret1_50 ret0_50
.endc
.end
