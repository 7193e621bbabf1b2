* empty cells with the ports of the extracted inverter and 13T adder
.subckt wufas__inv_1 A Y VGND VPWR
.ends wufas__inv_1
.subckt wufas__fa13_1 A B CIN COUT SUM VGND VPWR
.ends wufas__fa13_1
