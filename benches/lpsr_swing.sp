LPSR gates retention swing: output level 1 us after the input edge
* retention 1 (SLP=0, SLPB=0): Y high for 1 us, then A rises and Y falls towards its low level
* retention 0 (SLP=1, SLPB=1): Y low for 1 us, then A falls and Y rises towards its high level
* B holds the other input at its non-controlling level; the input edge takes 50 ps into 6 fF,
* the largest retention load of the Liberty
* printed: Y 1 us after the input edge as a fraction of vdd, for each gate and mode

vpwr VPWR 0 {vdd}
vgnd VGND 0 0
vpb VPB 0 {vdd}
vnb VNB 0 0
vlo LO 0 0
vhi HI 0 {vdd}
vrise A1 0 pwl(0 0 1u 0 1.00005u {vdd})
vfall A0 0 pwl(0 {vdd} 1u {vdd} 1.00005u 0)

* retention 1
xnand1 A1 HI LO LO VGND VNB VPB VPWR nand1 lpsr_nand2_1
xnor1 A1 LO LO LO VGND VNB VPB VPWR nor1 lpsr_nor2_1
xinv1 A1 LO LO VGND VNB VPB VPWR inv1 lpsr_inv_1
cnand1 nand1 0 6f
cnor1 nor1 0 6f
cinv1 inv1 0 6f

* retention 0
xnand0 A0 HI HI HI VGND VNB VPB VPWR nand0 lpsr_nand2_1
xnor0 A0 LO HI HI VGND VNB VPB VPWR nor0 lpsr_nor2_1
xinv0 A0 HI HI VGND VNB VPB VPWR inv0 lpsr_inv_1
cnand0 nand0 0 6f
cnor0 nor0 0 6f
cinv0 inv0 0 6f

.tran 0.5n 2.00005u
.control
run
let supply = v(vpwr)[0]
meas tran nand_low find v(nand1) at=2.00005u
meas tran nor_low find v(nor1) at=2.00005u
meas tran inv_low find v(inv1) at=2.00005u
meas tran nand_high find v(nand0) at=2.00005u
meas tran nor_high find v(nor0) at=2.00005u
meas tran inv_high find v(inv0) at=2.00005u
let nand2_ret1_low = nand_low / supply
let nor2_ret1_low = nor_low / supply
let inv_ret1_low = inv_low / supply
let nand2_ret0_high = nand_high / supply
let nor2_ret0_high = nor_high / supply
let inv_ret0_high = inv_high / supply
print nand2_ret1_low nor2_ret1_low inv_ret1_low nand2_ret0_high nor2_ret0_high inv_ret0_high
.endc
.end
