* wufas__end: end slice, well and substrate taps and the carry line

.subckt wufas__end CARRY VGND VPWR
.ends
