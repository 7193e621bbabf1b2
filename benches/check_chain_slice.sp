* wufas__fa28_1 CIN to COUT in a chain, A high and B low, at tt_025C_1v80
* second simulation for the chain bench: one slice between a real driver and a real load
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/wufas__fa28_1.spice
.temp 25

vpwr vpwr 0 1.8
vgnd vgnd 0 0
vc cin 0 pwl(0 0 1n 0 1.2n 1.8 4n 1.8 4.2n 0)
* a driver slice gives the measured slice the chain's own carry edge
xdrive vpwr vgnd cin c1 s0 vgnd vpwr wufas__fa28_1
xdut vpwr vgnd c1 c2 s1 vgnd vpwr wufas__fa28_1
xload vpwr vgnd c2 c3 s2 vgnd vpwr wufas__fa28_1

.control
set num_threads=1
tran 5p 7n
meas tran stage_rise trig v(c1) val=0.9 rise=1 targ v(c2) val=0.9 rise=1
meas tran stage_fall trig v(c1) val=0.9 fall=1 targ v(c2) val=0.9 fall=1
meas tran stage_rise_slew trig v(c2) val=0.36 rise=1 targ v(c2) val=1.44 rise=1
meas tran stage_fall_slew trig v(c2) val=1.44 fall=1 targ v(c2) val=0.36 fall=1
quit
.endc
.end
