* wufas__fa26_1: XOR/XNOR adder with transmission-gate sum and carry, 26 devices

.subckt wufas__fa26_1 A B CIN COUT SUM VGND VPWR
* input inverters
XN1 AN A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 AN A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XN2 BN B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 BN B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XN3 CN CIN VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 CN CIN VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
* X = A ? BN : B
XN4 X A BN VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 X AN BN VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XN5 X AN B VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP5 X A B VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
* XN = A ? B : BN
XN6 XN A B VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6 XN AN B VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XN7 XN AN BN VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP7 XN A BN VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
* SN = CIN ? X : XN
XN8 SN CIN X VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP8 SN CN X VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XN9 SN CN XN VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP9 SN CIN XN VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
* CON = X ? CN : AN
XN10 CON X CN VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP10 CON XN CN VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XN11 CON XN AN VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP11 CON X AN VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
* output inverters
XN12 SUM SN VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP12 SUM SN VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XN13 COUT CON VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP13 COUT CON VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
.ends
