Always-on buffer: X follows A from KAPWR while VPWR is at 0 V
* KAPWR and the nwell (VPB) stay at vdd, as a switched row's always-on tap keeps them; VPWR is off
* printed: X as a share of KAPWR before and after each edge of A, and the delays in ns

vkapwr KAPWR 0 {vdd}
vpwr VPWR 0 0
vgnd VGND 0 0
vpb VPB 0 {vdd}
vnb VNB 0 0
va A 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0)
cl X 0 5f
xdut A VGND VNB VPB VPWR KAPWR X aobuf_1

.tran 10p 50n
.control
run
meas tran low_before find v(x) at=9n
meas tran high_after find v(x) at=29n
meas tran low_after find v(x) at=49n
let supply = v(kapwr)[0]
let half = supply / 2
meas tran rise_delay trig v(a) val=$&half rise=1 targ v(x) val=$&half rise=1
meas tran fall_delay trig v(a) val=$&half fall=1 targ v(x) val=$&half fall=1
let x_low_before = low_before / supply
let x_high = high_after / supply
let x_low_after = low_after / supply
let rise_ns = rise_delay * 1e9
let fall_ns = fall_delay * 1e9
print x_low_before x_high x_low_after rise_ns fall_ns
.endc
.end
