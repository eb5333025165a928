* inv_2: Y = !A at twice the drive of inv_1, each device drawn as two fingers
* Sized by the sizing study at its drive-ratio version (doc/sizing.rst)
.subckt inv_2 A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.995 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.21 l=0.15
.ends
