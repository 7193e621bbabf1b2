* wufas__inv_1 chain and single edge for the raw waveform reader, tt 1.8 V, 25 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include wufas__inv_1.spice
.temp 25

vgnd vgnd 0 0

* chain of three, 20 ps input edges every nanosecond
vchain vchain 0 1.8
vin in 0 pwl(0 0 1n 0 1.02n 1.8 2n 1.8 2.02n 0 3n 0 3.02n 1.8 4n 1.8 4.02n 0)
x1 in n1 vgnd vchain wufas__inv_1
x2 n1 n2 vgnd vchain wufas__inv_1
x3 n2 out vgnd vchain wufas__inv_1
cout out 0 5f

* one output rising from an ideal input edge, for the energy check
venergy venergy 0 1.8
vedge edge 0 pwl(0 1.8 1n 1.8 1.001n 0)
xedge edge y vgnd venergy wufas__inv_1
cy y 0 5f

.control
set num_threads=1
tran 0.5p 5n
meas tran d1 trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
meas tran d2 trig v(in) val=0.9 fall=1 targ v(out) val=0.9 rise=1
meas tran d3 trig v(in) val=0.9 rise=2 targ v(out) val=0.9 fall=2
meas tran d4 trig v(in) val=0.9 fall=2 targ v(out) val=0.9 rise=2
meas tran ichain avg i(vchain) from=1n to=5n
meas tran qedge integ i(venergy) from=0.9n to=3n
write inverters.raw v(in) v(n1) v(n2) v(out) i(vchain) v(edge) v(y) i(venergy)
set filetype=ascii
write inverters_ascii.raw v(in) v(out) i(vchain)
quit
.endc
.end
