* wufas__chain16_fa13: CIN to COUT delay of the 16-bit 13T carry chain, rising and falling

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0

* straight ramp of 0.2 ns (0.12 ns from 20% to 80%), at or under the chain's
* own carry slew at tt and ss, so only the first bit sees a different edge;
* CIN falls 80 ns later, after the rise has rippled through and settled
vcin cin 0 pwl(0 0 1n 0 1.2n {vdd} 81n {vdd} 81.2n 0)

xdut cin cout vgnd vpwr wufas__chain16_fa13

* the next bit of a longer chain, in the chain's own state (A high, B low)
xnext vpwr vgnd cout next_cout next_sum vgnd vpwr wufas__fa13_1

* X has no DC path: every slice starts in state 100 at its power-up level
* there, a corner parameter of the limits, as the logic check starts it
.ic v(xdut.xbit0_x)={fa13_x100} v(xdut.xbit1_x)={fa13_x100} v(xdut.xbit2_x)={fa13_x100} v(xdut.xbit3_x)={fa13_x100}
+ v(xdut.xbit4_x)={fa13_x100} v(xdut.xbit5_x)={fa13_x100} v(xdut.xbit6_x)={fa13_x100} v(xdut.xbit7_x)={fa13_x100}
+ v(xdut.xbit8_x)={fa13_x100} v(xdut.xbit9_x)={fa13_x100} v(xdut.xbit10_x)={fa13_x100} v(xdut.xbit11_x)={fa13_x100}
+ v(xdut.xbit12_x)={fa13_x100} v(xdut.xbit13_x)={fa13_x100} v(xdut.xbit14_x)={fa13_x100} v(xdut.xbit15_x)={fa13_x100}
+ v(xnext.x)={fa13_x100}

.control
set num_threads=1
tran 10p 161n

let half = v(vpwr)[0] / 2
let low = v(vpwr)[0] * 0.2
let high = v(vpwr)[0] * 0.8
set half = "$&half"
set low = "$&low"
set high = "$&high"

meas tran rise trig v(cin) val=$half rise=1 targ v(cout) val=$half rise=1
meas tran fall trig v(cin) val=$half fall=1 targ v(cout) val=$half fall=1
meas tran cout_rise_slew trig v(cout) val=$low rise=1 targ v(cout) val=$high rise=1
meas tran cout_fall_slew trig v(cout) val=$high fall=1 targ v(cout) val=$low fall=1
let delay_rise_ns = rise * 1e9
let delay_fall_ns = fall * 1e9
let slew_rise_ns = cout_rise_slew * 1e9
let slew_fall_ns = cout_fall_slew * 1e9
print delay_rise_ns delay_fall_ns slew_rise_ns slew_fall_ns
.endc
.end
