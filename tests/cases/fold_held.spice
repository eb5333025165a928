* fold_held: XNA folds into two fingers between Z and M, so side by side its middle
* contact sits between two contacts of the other net
.subckt fold_held A D VGND VNB VPB VPWR Z
XNA Z A M VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XND M D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA Z A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XPD Z D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
.ends
