* Z = !(A + B . C), the set network of th23w2_1 as a plain gate. The series node S of the
* B and C pull-down needs no contact while the two fingers share it.
.subckt aoi21 A B C VGND VNB VPB VPWR Z
XNA Z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB Z B S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC S C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA Z A Q VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XPB Q B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XPC Q C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
.ends
