* conb_1: HI = 1 and LO = 0, each driven through a transistor
* The diode-connected XK holds the gate of XH near ground, so no gate sits on a rail.
.subckt conb_1 HI LO VGND VNB VPB VPWR
XK K K VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XH HI K VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XL LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
