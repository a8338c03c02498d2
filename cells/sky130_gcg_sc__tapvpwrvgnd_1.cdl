* sky130_gcg_sc__tapvpwrvgnd_1 -- well tap, no device: ties the nwell to
* VPWR and the p-well to VGND, so its only ports are the rails
.SUBCKT sky130_gcg_sc__tapvpwrvgnd_1 VGND VPWR
*.PININFO VGND:I VPWR:I
.ENDS sky130_gcg_sc__tapvpwrvgnd_1
