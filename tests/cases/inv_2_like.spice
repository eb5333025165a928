* An inverter at twice the drive: each device folds into two fingers
.subckt inv_2_like A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.1 l=0.15
.ends
