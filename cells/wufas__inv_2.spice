* wufas__inv_2: inverter, drive 2

.subckt wufas__inv_2 A Y VGND VPWR
XN1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.655 l=0.15
XN2 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.655 l=0.15
XP1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
