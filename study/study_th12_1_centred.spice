* study_th12_1_centred: th12_1 at its threshold-centred sizing (worst threshold nearest VDD/2), drawn for the sizing study only
.subckt study_th12_1_centred A B VGND VNB VPB VPWR Z
XNA ZN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB ZN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPB PB B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.615 l=0.15
XPA ZN A PB VPB sky130_fd_pr__pfet_01v8 w=1.105 l=0.15
XNZ Z ZN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPZ Z ZN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.07 l=0.15
.ends
