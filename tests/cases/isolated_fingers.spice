* Four NMOS with no net in common: each needs a diffusion break, which no width
* within three widenings of the start holds
.subckt isolated_fingers A B D E F G H J K L M VGND VNB VPB VPWR
XA B A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB E D F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC H G J VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD L K M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP VPWR A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
