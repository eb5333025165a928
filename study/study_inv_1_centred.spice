* study_inv_1_centred: inv_1 at its threshold-centred sizing (worst threshold nearest VDD/2), drawn for the sizing study only
.subckt study_inv_1_centred A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.105 l=0.15
.ends
