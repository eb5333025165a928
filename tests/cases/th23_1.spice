* th23_1: Z rises when two of A, B, C are 1, falls when all three are 0, and holds otherwise
* A generator case, not a library cell yet. Set A.B + C.(A+B), hold 1 (A+B+C).Z,
* reset !A.!B.!C, hold 0 !A.!B + !C.(!A+!B) in series with !Z.
.subckt th23_1 A B C VGND VNB VPB VPWR Z
* set
XNSA ZN A NS1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNSB NS1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNSC ZN C NS2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNSD NS2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNSE NS2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* hold 1
XNHA ZN A NH VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNHB ZN B NH VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNHC ZN C NH VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNHZ NH Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* reset
XPRA ZN A PR1 VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XPRB PR1 B PR2 VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XPRC PR2 C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
* hold 0
XPHA ZN A PH1 VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XPHB PH1 B PH3 VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XPHC ZN C PH2 VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XPHD PH2 A PH3 VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XPHE PH2 B PH3 VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XPHZ PH3 Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
* output
XNZ Z ZN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPZ Z ZN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
.ends
