* well tap: its n tap joins the nwell to VPWR and its p tap the substrate to VGND; no devices

.subckt tap_1 VGND VPWR
.ends
