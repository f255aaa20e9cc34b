* KAPWR tap: its n tap joins the nwell to KAPWR and its p tap the substrate to VGND. The VPWR
* rail passes through unconnected, and there are no devices.

.subckt tapkapwr_1 KAPWR VGND VPWR
.ends
