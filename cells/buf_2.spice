* buf_2: X = A, an input inverter driving an output stage of twice inv_1's drive
* Sized by the sizing study at its drive-ratio version (doc/sizing.rst)
.subckt buf_2 A VGND VNB VPB VPWR X
* input stage
XNA AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.47 l=0.15
XPA AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.105 l=0.15
* output stage
XNX X AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.94 l=0.15
XPX X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=2.14 l=0.15
.ends
