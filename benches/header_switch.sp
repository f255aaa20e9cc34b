Header switch: on-resistance at 100 uA and off leakage into a grounded VIRTPWR
* on: SLEEP low, 100 uA drawn from VIRTPWR; off: SLEEP high, VIRTPWR held at 0 V
* printed: on-resistance in ohm and off current in pA

vpwr VPWR 0 {vdd}
vgnd VGND 0 0
vpb VPB 0 {vdd}
vnb VNB 0 0

* on
vsleep_on SLEEP_ON 0 0
iload VIRT_ON 0 100u
xon SLEEP_ON VGND VNB VPB VPWR VIRT_ON header_1

* off
vsleep_off SLEEP_OFF 0 {vdd}
vvirt VIRT_OFF 0 0
xoff SLEEP_OFF VGND VNB VPB VPWR VIRT_OFF header_1

.control
op
let ron_ohm = (v(vpwr) - v(virt_on)) / 100u
let off_pa = i(vvirt) * 1e12
print ron_ohm off_pa
.endc
.end
