* th23w2_folded_ratio: the drive-ratio sizing of th23w2_1's 16-device form that the search folded (drawing 2 of its drive-ratio search), kept as a generator case
* Static form: set A + B.C, hold 1 (A+B+C).Z, reset !A.!B.!C, hold 0 !A.(!B+!C).!Z
.subckt th23w2_folded_ratio A B C VGND VNB VPB VPWR Z
* set
XNSA ZN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNSB ZN B NS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNSC NS C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* hold 1
XNHA ZN A NH VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNHB ZN B NH VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XNHC ZN C NH VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNHZ NH Z VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
* reset
XPRA ZN A PR1 VPB sky130_fd_pr__pfet_01v8 w=2.21 l=0.15
XPRB PR1 B PR2 VPB sky130_fd_pr__pfet_01v8 w=1.815 l=0.15
XPRC PR2 C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.105 l=0.15
* hold 0
XPHA ZN A PH1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPHB PH1 B PH2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPHC PH1 C PH2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPHZ PH2 Z VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output
XNZ Z ZN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPZ Z ZN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.07 l=0.15
.ends
