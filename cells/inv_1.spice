* inv_1: Y = !A, at the drive-ratio sizing of the sizing study (doc/sizing.rst)
.subckt inv_1 A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.07 l=0.15
.ends
