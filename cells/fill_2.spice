* fill_2: rails, well and implants for a gap of two sites, no devices
.subckt fill_2 VGND VNB VPB VPWR
.ends
