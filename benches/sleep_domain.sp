Sleep domain: an LPSR NAND2 drives an LPSR inverter and a plain inverter in each mode
* each mode has its own NAND2 and loads, and each load its own VPWR and VPB sources, so that the
* supply current of every load is read alone; the NAND2 outputs rest at their settled levels
* active (SLP=0, SLPB=1) and retention 1 (SLP=0, SLPB=0): A=B=1, y low
* retention 0 (SLP=1, SLPB=1): A=0, B=1, y high
* deep sleep (SLP=1, SLPB=0): A=B=1, y at a level that leakage sets
* the LPSR inverter takes the mode of its domain, and the plain inverter has the devices of the
* logic stage of lpsr_inv_1, with its sources on the rails
* printed: y as a share of vdd, and the supply current of each load in pA

.subckt plain_inv A VGND VNB VPB VPWR Y
xp Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
xn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

vgnd VGND 0 0
vnb VNB 0 0
vdrv VDRV 0 {vdd}
vhigh HIGH 0 {vdd}
vlow LOW 0 0

* active
xact HIGH HIGH LOW HIGH VGND VNB VDRV VDRV Y_ACT lpsr_nand2_1
vlpsr_act LPSR_ACT 0 {vdd}
vlpsrb_act LPSRB_ACT 0 {vdd}
xlpsr_act Y_ACT LOW HIGH VGND VNB LPSRB_ACT LPSR_ACT LPSR_Y_ACT lpsr_inv_1
vplain_act PLAIN_ACT 0 {vdd}
vplainb_act PLAINB_ACT 0 {vdd}
xplain_act Y_ACT VGND VNB PLAINB_ACT PLAIN_ACT PLAIN_Y_ACT plain_inv

* retention 1
xret1 HIGH HIGH LOW LOW VGND VNB VDRV VDRV Y_RET1 lpsr_nand2_1
vlpsr_ret1 LPSR_RET1 0 {vdd}
vlpsrb_ret1 LPSRB_RET1 0 {vdd}
xlpsr_ret1 Y_RET1 LOW LOW VGND VNB LPSRB_RET1 LPSR_RET1 LPSR_Y_RET1 lpsr_inv_1
vplain_ret1 PLAIN_RET1 0 {vdd}
vplainb_ret1 PLAINB_RET1 0 {vdd}
xplain_ret1 Y_RET1 VGND VNB PLAINB_RET1 PLAIN_RET1 PLAIN_Y_RET1 plain_inv

* retention 0
xret0 LOW HIGH HIGH HIGH VGND VNB VDRV VDRV Y_RET0 lpsr_nand2_1
vlpsr_ret0 LPSR_RET0 0 {vdd}
vlpsrb_ret0 LPSRB_RET0 0 {vdd}
xlpsr_ret0 Y_RET0 HIGH HIGH VGND VNB LPSRB_RET0 LPSR_RET0 LPSR_Y_RET0 lpsr_inv_1
vplain_ret0 PLAIN_RET0 0 {vdd}
vplainb_ret0 PLAINB_RET0 0 {vdd}
xplain_ret0 Y_RET0 VGND VNB PLAINB_RET0 PLAIN_RET0 PLAIN_Y_RET0 plain_inv

* deep sleep
xdeep HIGH HIGH HIGH LOW VGND VNB VDRV VDRV Y_DEEP lpsr_nand2_1
vlpsr_deep LPSR_DEEP 0 {vdd}
vlpsrb_deep LPSRB_DEEP 0 {vdd}
xlpsr_deep Y_DEEP HIGH LOW VGND VNB LPSRB_DEEP LPSR_DEEP LPSR_Y_DEEP lpsr_inv_1
vplain_deep PLAIN_DEEP 0 {vdd}
vplainb_deep PLAINB_DEEP 0 {vdd}
xplain_deep Y_DEEP VGND VNB PLAINB_DEEP PLAIN_DEEP PLAIN_Y_DEEP plain_inv

.control
op
let supply = v(high)
let act_level = v(y_act) / supply
let ret1_level = v(y_ret1) / supply
let ret0_level = v(y_ret0) / supply
let deep_level = v(y_deep) / supply
let act_lpsr_pa = -(i(vlpsr_act) + i(vlpsrb_act)) * 1e12
let act_plain_pa = -(i(vplain_act) + i(vplainb_act)) * 1e12
let ret1_lpsr_pa = -(i(vlpsr_ret1) + i(vlpsrb_ret1)) * 1e12
let ret1_plain_pa = -(i(vplain_ret1) + i(vplainb_ret1)) * 1e12
let ret0_lpsr_pa = -(i(vlpsr_ret0) + i(vlpsrb_ret0)) * 1e12
let ret0_plain_pa = -(i(vplain_ret0) + i(vplainb_ret0)) * 1e12
let deep_lpsr_pa = -(i(vlpsr_deep) + i(vlpsrb_deep)) * 1e12
let deep_plain_pa = -(i(vplain_deep) + i(vplainb_deep)) * 1e12
print act_level ret1_level ret0_level deep_level
print act_lpsr_pa act_plain_pa ret1_lpsr_pa ret1_plain_pa ret0_lpsr_pa ret0_plain_pa deep_lpsr_pa deep_plain_pa
.endc
.end
