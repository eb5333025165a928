* Z = !((A + B + C) . D). The three parallel NMOS between Z and M alternate their contacts
* (Z M Z M) wherever they share diffusion, so a contact with gates on both sides would sit
* between two contacts of the other net
.subckt parallel_three A B C D VGND VNB VPB VPWR Z
XNA Z A M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB Z B M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC Z C M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XND M D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA Q1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XPB Q2 B Q1 VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XPC Z C Q2 VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XPD Z D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
.ends
