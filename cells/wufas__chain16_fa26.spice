* wufas__chain16_fa26: end slice, 16 fa26 slices with A high and B low, end slice
* C1 to C15 are the carries between bits, SUM0 to SUM15 stay open

.subckt wufas__chain16_fa26 CIN COUT VGND VPWR
xleft CIN VGND VPWR wufas__end
xbit0 VPWR VGND CIN C1 SUM0 VGND VPWR wufas__fa26_1
xbit1 VPWR VGND C1 C2 SUM1 VGND VPWR wufas__fa26_1
xbit2 VPWR VGND C2 C3 SUM2 VGND VPWR wufas__fa26_1
xbit3 VPWR VGND C3 C4 SUM3 VGND VPWR wufas__fa26_1
xbit4 VPWR VGND C4 C5 SUM4 VGND VPWR wufas__fa26_1
xbit5 VPWR VGND C5 C6 SUM5 VGND VPWR wufas__fa26_1
xbit6 VPWR VGND C6 C7 SUM6 VGND VPWR wufas__fa26_1
xbit7 VPWR VGND C7 C8 SUM7 VGND VPWR wufas__fa26_1
xbit8 VPWR VGND C8 C9 SUM8 VGND VPWR wufas__fa26_1
xbit9 VPWR VGND C9 C10 SUM9 VGND VPWR wufas__fa26_1
xbit10 VPWR VGND C10 C11 SUM10 VGND VPWR wufas__fa26_1
xbit11 VPWR VGND C11 C12 SUM11 VGND VPWR wufas__fa26_1
xbit12 VPWR VGND C12 C13 SUM12 VGND VPWR wufas__fa26_1
xbit13 VPWR VGND C13 C14 SUM13 VGND VPWR wufas__fa26_1
xbit14 VPWR VGND C14 C15 SUM14 VGND VPWR wufas__fa26_1
xbit15 VPWR VGND C15 COUT SUM15 VGND VPWR wufas__fa26_1
xright COUT VGND VPWR wufas__end
.ends
