Sleepy-keeper NAND2 state retention in deep sleep with the inputs held
* each instance settles in active mode (SLP=0, SLPB=1) for 10 ns, then enters deep sleep
* (SLP=1, SLPB=0) with its inputs held; Y is printed as a fraction of vdd 1 ms, 1 s and 10 s
* after the entry, into 5 fF; three vectors hold Y high and one (A=B=1) holds Y low

vpwr VPWR 0 {vdd}
vgnd VGND 0 0
vpb VPB 0 {vdd}
vnb VNB 0 0
vslp SLP 0 pwl(0 0 10n 0 10.1n {vdd})
vslpb SLPB 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vhigh HIGH 0 {vdd}

x00 VGND VGND SLP SLPB VGND VNB VPB VPWR Y00 keeper_nand2_1
x01 VGND HIGH SLP SLPB VGND VNB VPB VPWR Y01 keeper_nand2_1
x10 HIGH VGND SLP SLPB VGND VNB VPB VPWR Y10 keeper_nand2_1
x11 HIGH HIGH SLP SLPB VGND VNB VPB VPWR Y11 keeper_nand2_1
c00 Y00 0 5f
c01 Y01 0 5f
c10 Y10 0 5f
c11 Y11 0 5f

* Gear integration, so that steps of seconds stay stable on the floating nodes
.option method=gear
.tran 1n 10 0 0.2
.control
run
let supply = v(vpwr)[0]
meas tran y00_active find v(y00) at=9n
meas tran y11_active find v(y11) at=9n
meas tran y00_1s find v(y00) at=1
meas tran y11_1s find v(y11) at=1
meas tran y00_end find v(y00) at=10
meas tran y01_end find v(y01) at=10
meas tran y10_end find v(y10) at=10
meas tran y11_end find v(y11) at=10
meas tran y11_1ms find v(y11) at=1m
let high_min = min(y00_end, min(y01_end, y10_end)) / supply
let low_end = y11_end / supply
let low_1ms = y11_1ms / supply
let high_drift = abs(y00_end - y00_1s) / supply
print high_min low_end low_1ms high_drift
.endc
.end
