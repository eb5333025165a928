* study_th33_1_centred: th33_1 at its threshold-centred sizing (worst threshold nearest VDD/2), drawn for the sizing study only
.subckt study_th33_1_centred A B C VGND VNB VPB VPWR Z
* set
XNSA ZN A NS1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNSB NS1 B NS2 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNSC NS2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* hold 1
XNHA ZN A NH VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNHB ZN B NH VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNHC ZN C NH VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNHZ NH Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* reset
XPRA ZN A PR1 VPB sky130_fd_pr__pfet_01v8 w=2.21 l=0.15
XPRB PR1 B PR2 VPB sky130_fd_pr__pfet_01v8 w=2.21 l=0.15
XPRC PR2 C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.015 l=0.15
* hold 0
XPHA ZN A PH VPB sky130_fd_pr__pfet_01v8 w=1.015 l=0.15
XPHB ZN B PH VPB sky130_fd_pr__pfet_01v8 w=1.015 l=0.15
XPHC ZN C PH VPB sky130_fd_pr__pfet_01v8 w=1.02 l=0.15
XPHZ PH Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.015 l=0.15
* output
XNZ Z ZN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPZ Z ZN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.07 l=0.15
.ends
