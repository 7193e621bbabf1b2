* wufas__fa28_1: mirror adder with output inverters

.subckt wufas__fa28_1 A B CIN COUT SUM VGND VPWR
* carry, pull-down
XN1 N1 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 N1 B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 CN CIN N1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 CN B NX VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 NX A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* carry, pull-up
XP1 P1 A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XP2 P1 B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XP3 CN CIN P1 VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XP4 CN B PX VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XP5 PX A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
* sum, pull-down
XN6 N2 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 N2 B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 N2 CIN VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN9 SN CN N2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN10 SN B NY1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN11 NY1 A NY2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN12 NY2 CIN VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* sum, pull-up
XP6 P2 A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XP7 P2 B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XP8 P2 CIN VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XP9 SN CN P2 VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XP10 SN B PY1 VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XP11 PY1 A PY2 VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XP12 PY2 CIN VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
* output inverters
XN13 SUM SN VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP13 SUM SN VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XN14 COUT CN VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP14 COUT CN VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
.ends
