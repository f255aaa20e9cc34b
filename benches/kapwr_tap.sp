KAPWR tap: the nwell of a row whose VPWR is off follows KAPWR, and the always-on buffer still works
* tapkapwr_1, aobuf_1 and lpsr_nand2_1 stand in one row with VPWR at 0 V and KAPWR at vdd. No
* source drives the row's nwell (VPB): it reaches KAPWR only through the tap and rwell, the nwell
* from the tap to the cells, at the 4.7 kOhm that joins two taps 14 um apart
* the NAND2 is in deep sleep (SLP at KAPWR, SLPB and B at 0 V) and takes X on A
* printed: VPB as a share of KAPWR 9, 29 and 49 ns into the run and its least value, X as a share
* of KAPWR at the same times, and the buffer's delays in ns

vkapwr KAPWR 0 {vdd}
vpwr VPWR 0 0
vgnd VGND 0 0
va A 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0)
cl X 0 5f

xtap KAPWR VGND VPWR tapkapwr_1
rwell KAPWR VPB 4.7k
xbuf A VGND VGND VPB VPWR KAPWR X aobuf_1
xgate X VGND KAPWR VGND VGND VGND VPB VPWR Y lpsr_nand2_1

.tran 10p 50n
.control
run
let supply = v(kapwr)[0]
let half = supply / 2
meas tran well_before find v(vpb) at=9n
meas tran well_high find v(vpb) at=29n
meas tran well_after find v(vpb) at=49n
meas tran well_least min v(vpb) from=1n to=50n
meas tran low_before find v(x) at=9n
meas tran high_after find v(x) at=29n
meas tran low_after find v(x) at=49n
meas tran rise_delay trig v(a) val=$&half rise=1 targ v(x) val=$&half rise=1
meas tran fall_delay trig v(a) val=$&half fall=1 targ v(x) val=$&half fall=1
let vpb_before = well_before / supply
let vpb_high = well_high / supply
let vpb_after = well_after / supply
let vpb_least = well_least / supply
let x_low_before = low_before / supply
let x_high = high_after / supply
let x_low_after = low_after / supply
let rise_ns = rise_delay * 1e9
let fall_ns = fall_delay * 1e9
print vpb_before vpb_high vpb_after vpb_least
print x_low_before x_high x_low_after rise_ns fall_ns
.endc
.end
