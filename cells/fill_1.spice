* fill_1: rails, well and implants for a gap of one site, no devices
.subckt fill_1 VGND VNB VPB VPWR
.ends
