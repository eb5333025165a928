* study_th23w2_1_form14_centred: th23w2_1 in its 14-device form at the threshold-centred sizing, drawn for the sizing study only
* 14-device form: set A + B.C, hold 1 (B+C).Z, pull-up !A.(!B+!C).(!B.!C+!Z) with one A device at VPWR
.subckt study_th23w2_1_form14_centred A B C VGND VNB VPB VPWR Z
* set
XNSA ZN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNSB ZN B NS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNSC NS C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* hold 1
XNHB ZN B NH VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNHC ZN C NH VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNHZ NH Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* shared pull-up: A, then B or C
XPA PA A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.21 l=0.15
XPB PB B PA VPB sky130_fd_pr__pfet_01v8 w=1.61 l=0.15
XPC PB C PA VPB sky130_fd_pr__pfet_01v8 w=1.7 l=0.15
* reset pair and hold 0
XPRB ZN B PR VPB sky130_fd_pr__pfet_01v8 w=1.7 l=0.15
XPRC PR C PB VPB sky130_fd_pr__pfet_01v8 w=1.305 l=0.15
XPHZ ZN Z PB VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output
XNZ Z ZN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPZ Z ZN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.45 l=0.15
.ends
