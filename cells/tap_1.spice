* tap_1: ties the N well to VPWR and the substrate to VGND
.subckt tap_1 VGND VPWR
.ends
