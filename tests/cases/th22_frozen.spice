* th22_1 at its widths of commit 12cc67e, kept as a generator case while the library cell is resized
* Static form as in cells/th22_1.spice
.subckt th22_frozen A B VGND VNB VPB VPWR Z
* set
XNSA ZN A NS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNSB NS B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* hold 1
XNHA ZN A NH VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNHB ZN B NH VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNHZ NH Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* reset
XPRA ZN A PR VPB sky130_fd_pr__pfet_01v8 w=1.22 l=0.15
XPRB PR B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.22 l=0.15
* hold 0
XPHA ZN A PH VPB sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
XPHB ZN B PH VPB sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
XPHZ PH Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.1 l=0.15
* output
XNZ Z ZN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPZ Z ZN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
.ends
