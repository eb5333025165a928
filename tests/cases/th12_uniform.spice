* th12_uniform: th12_1 at the first plan's sizes (NMOS 0.42 um, PMOS 1.05 um), kept for the generator tests
* Z = A + B, a NOR2 into an inverter
.subckt th12_uniform A B VGND VNB VPB VPWR Z
XNA ZN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB ZN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPB PB B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XPA ZN A PB VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XNZ Z ZN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPZ Z ZN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
.ends
