* wufas__ha_1: static CMOS half adder, NAND2 and OAI21 with output inverters

.subckt wufas__ha_1 A B COUT SUM VGND VPWR
* carry: CN = !(A & B)
XN1 CN A NX VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 NX B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 CN A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XP2 CN B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
* sum: SN = !((A | B) & CN)
XN3 SN A NY VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 SN B NY VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 NY CN VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 PZ A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XP4 SN B PZ VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XP5 SN CN VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
* output inverters
XN6 SUM SN VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6 SUM SN VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XN7 COUT CN VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP7 COUT CN VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
.ends
