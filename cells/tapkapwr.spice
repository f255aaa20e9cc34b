* KAPWR tap: its n tap joins the nwell to KAPWR and its p tap the substrate to VGND; the VPWR
* rail passes through unconnected; no devices

.subckt tapkapwr_1 KAPWR VGND VPWR
.ends
