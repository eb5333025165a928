* study_buf_2_centred: buf_2 at its threshold-centred sizing (worst threshold nearest VDD/2), drawn for the sizing study only
.subckt study_buf_2_centred A VGND VNB VPB VPWR X
* input stage
XNA AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.105 l=0.15
* output stage
XNX X AN VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XPX X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=2.21 l=0.15
.ends
