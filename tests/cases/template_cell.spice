* Template test cell, not a library cell: gates A and B are contacted neighbours,
* X crosses from N to P on a met1 strap at the column between them, and Z crosses
* in the strap column between B and C.
.subckt template_cell A B C VGND VNB VPB VPWR X Z
XMA X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMB Z B X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMC Z C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA X A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.105 l=0.15
XPB Z B X VPB sky130_fd_pr__pfet_01v8 w=1.105 l=0.15
XPC Z C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
