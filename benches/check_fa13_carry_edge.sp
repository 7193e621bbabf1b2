* wufas__fa13_1 CIN rise to COUT rise, A high and B low, at tt_025C_1v80
* a straight ramp against a real fa13 carry edge of the same 20% to 80% time
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/wufas__fa13_1.spice
.temp 25

vpwr vpwr 0 1.8
vgnd vgnd 0 0

* ramp of 0.158 ns, 0.095 ns from 20% to 80%, the arc's fixed-point slew
vin in 0 pwl(0 0 1n 0 1.158n 1.8)

* ramp, 7.07 fF (the arc's load)
xramp vpwr vgnd in out_ramp s_ramp vgnd vpwr wufas__fa13_1
cramp out_ramp 0 7.07f

* ramp, a real fa13 as load
xramp_real vpwr vgnd in out_ramp_real s_ramp_real vgnd vpwr wufas__fa13_1
xramp_load vpwr vgnd out_ramp_real c_ramp_load s_ramp_load vgnd vpwr wufas__fa13_1

* an fa13 carry edge, 7.07 fF
xdrive vpwr vgnd in edge s_drive vgnd vpwr wufas__fa13_1
xedge vpwr vgnd edge out_edge s_edge vgnd vpwr wufas__fa13_1
cedge out_edge 0 7.07f

* an fa13 carry edge, a real fa13 as load
xdrive_real vpwr vgnd in edge_real s_drive_real vgnd vpwr wufas__fa13_1
xedge_real vpwr vgnd edge_real out_edge_real s_edge_real vgnd vpwr wufas__fa13_1
xedge_load vpwr vgnd out_edge_real c_edge_load s_edge_load vgnd vpwr wufas__fa13_1

* every X at its power-up level in state 100
.ic v(xramp.x)=0.561 v(xramp_real.x)=0.561 v(xramp_load.x)=0.561 v(xdrive.x)=0.561
+ v(xedge.x)=0.561 v(xdrive_real.x)=0.561 v(xedge_real.x)=0.561 v(xedge_load.x)=0.561

.control
set num_threads=1
tran 1p 4n
meas tran ramp_cap trig v(in) val=0.9 rise=1 targ v(out_ramp) val=0.9 rise=1
meas tran ramp_real trig v(in) val=0.9 rise=1 targ v(out_ramp_real) val=0.9 rise=1
meas tran edge_cap trig v(edge) val=0.9 rise=1 targ v(out_edge) val=0.9 rise=1
meas tran edge_real_load trig v(edge_real) val=0.9 rise=1 targ v(out_edge_real) val=0.9 rise=1
meas tran ramp_slew trig v(in) val=0.36 rise=1 targ v(in) val=1.44 rise=1
meas tran edge_slew trig v(edge) val=0.36 rise=1 targ v(edge) val=1.44 rise=1
meas tran ramp_tail trig v(in) val=0.9 rise=1 targ v(in) val=1.764 rise=1
meas tran edge_tail trig v(edge) val=0.9 rise=1 targ v(edge) val=1.764 rise=1
.endc
.end
