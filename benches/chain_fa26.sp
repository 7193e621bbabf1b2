* wufas__chain16_fa26: CIN to COUT delay of the 16-bit carry chain, rising and falling

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0

* straight ramp of 0.2 ns (0.12 ns from 20% to 80%), near the chain's own carry
* slew at tt and ss, so only the first bit sees a different edge
vcin cin 0 pwl(0 0 1n 0 1.2n {vdd} 12n {vdd} 12.2n 0)

xdut cin cout vgnd vpwr wufas__chain16_fa26

* the next bit of a longer chain, in the chain's own state (A high, B low)
xnext vpwr vgnd cout next_cout next_sum vgnd vpwr wufas__fa26_1

.control
set num_threads=1
tran 5p 24n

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
