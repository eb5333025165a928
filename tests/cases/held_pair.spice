* held_pair: Z, M and W meet in a ring of three NMOS, so a contact of M between two contacts
* of Z has fingers of two different pairs beside it. M is a port, so it is drawn even where
* its two fingers share its contact column
.subckt held_pair A B C D M VGND VNB VPB VPWR Z
XNA Z A M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB M B W VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC W C Z VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XND Z D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA Z A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XPB Z B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XPC Z C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XPD Z D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
.ends
