* study_th22_1_centred: th22_1 at its threshold-centred sizing (worst threshold nearest VDD/2), drawn for the sizing study only
* Static form: ZN is pulled down by A.B or by (A+B).Z, and pulled up by !A.!B or by (!A+!B).!Z.
.subckt study_th22_1_centred A B VGND VNB VPB VPWR Z
* set
XNSA ZN A NS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNSB NS B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* hold 1
XNHA ZN A NH VNB sky130_fd_pr__nfet_01v8 w=0.495 l=0.15
XNHB ZN B NH VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNHZ NH Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* reset
XPRA ZN A PR VPB sky130_fd_pr__pfet_01v8 w=1.105 l=0.15
XPRB PR B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.105 l=0.15
* hold 0
XPHA ZN A PH VPB sky130_fd_pr__pfet_01v8 w=1.105 l=0.15
XPHB ZN B PH VPB sky130_fd_pr__pfet_01v8 w=1.105 l=0.15
XPHZ PH Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.105 l=0.15
* output
XNZ Z ZN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPZ Z ZN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.07 l=0.15
.ends
