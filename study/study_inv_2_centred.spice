* study_inv_2_centred: inv_2 at its threshold-centred sizing (worst threshold nearest VDD/2), drawn for the sizing study only
.subckt study_inv_2_centred A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.21 l=0.15
.ends
