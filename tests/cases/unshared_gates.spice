* Five NMOS and five PMOS in series with ten different gates: no N finger can share a
* column with a P finger, so the cell needs twelve sites where its trails alone ask seven
.subckt unshared_gates A B C D E F G H J K VGND VNB VPB VPWR Y
XN1 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 N2 B N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 N3 C N2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 N4 D N3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 Y E N4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 P1 F VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XP2 P2 G P1 VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XP3 P3 H P2 VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XP4 P4 J P3 VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XP5 Y K P4 VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
.ends
