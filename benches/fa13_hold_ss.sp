* wufas__fa13_1 SUM fall against the hold of its starting state, ss_100C_1v60
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include build/extracted/wufas__fa13_1.spice
.temp 100
* The long quiet holds let the step grow to 10 ns, and at reltol = 1e-4 that
* moved the ss delays by up to 30 ps, so the tolerance is tighter than usual.
.option reltol=1e-5

vpwr vpwr 0 1.6
vgnd vgnd 0 0

* adder with the grid point's load on both outputs
.subckt trial a b cin sum vpwr vgnd load=1.655f
xdut a b cin cout sum vgnd vpwr wufas__fa13_1
csum sum vgnd {load}
ccout cout vgnd {load}
.ends

* signoff's walk: 000 with X at 0.272 V, then the side input rises by 19.4312 ns
.param vdd=1.6 side=19.2671193n held=19.4312207n ramp_a=0.7146667n ramp_b=0.0166667n
vside side 0 pwl(0 0 {side} 0 {held} {vdd})

* A falls from 100, A to SUM when !B&!CIN, slew 0.4288 ns
va1 a1 0 pwl(0 0 {side} 0 {held} {vdd} {held+2n} {vdd} {held+2n+ramp_a} 0)
va2 a2 0 pwl(0 0 {side} 0 {held} {vdd} {held+5n} {vdd} {held+5n+ramp_a} 0)
va3 a3 0 pwl(0 0 {side} 0 {held} {vdd} {held+19.6244526n} {vdd} {held+19.6244526n+ramp_a} 0)
va4 a4 0 pwl(0 0 {side} 0 {held} {vdd} {held+30n} {vdd} {held+30n+ramp_a} 0)
va5 a5 0 pwl(0 0 {side} 0 {held} {vdd} {held+60n} {vdd} {held+60n+ramp_a} 0)
va6 a6 0 pwl(0 0 {side} 0 {held} {vdd} {held+100n} {vdd} {held+100n+ramp_a} 0)
va7 a7 0 pwl(0 0 {side} 0 {held} {vdd} {held+400n} {vdd} {held+400n+ramp_a} 0)
va8 a8 0 pwl(0 0 {side} 0 {held} {vdd} {held+1u} {vdd} {held+1u+ramp_a} 0)
va9 a9 0 pwl(0 0 {side} 0 {held} {vdd} {held+10u} {vdd} {held+10u+ramp_a} 0)
va10 a10 0 pwl(0 0 {side} 0 {held} {vdd} {held+100u} {vdd} {held+100u+ramp_a} 0)
xa1 a1 vgnd vgnd sa1 vpwr vgnd trial
xa2 a2 vgnd vgnd sa2 vpwr vgnd trial
xa3 a3 vgnd vgnd sa3 vpwr vgnd trial
xa4 a4 vgnd vgnd sa4 vpwr vgnd trial
xa5 a5 vgnd vgnd sa5 vpwr vgnd trial
xa6 a6 vgnd vgnd sa6 vpwr vgnd trial
xa7 a7 vgnd vgnd sa7 vpwr vgnd trial
xa8 a8 vgnd vgnd sa8 vpwr vgnd trial
xa9 a9 vgnd vgnd sa9 vpwr vgnd trial
xa10 a10 vgnd vgnd sa10 vpwr vgnd trial

* B rises from 001, B to SUM when !A&CIN, slew 0.01 ns
vb1 b1 0 pwl(0 0 {held+2n} 0 {held+2n+ramp_b} {vdd})
vb2 b2 0 pwl(0 0 {held+5n} 0 {held+5n+ramp_b} {vdd})
vb3 b3 0 pwl(0 0 {held+19.2754526n} 0 {held+19.2754526n+ramp_b} {vdd})
vb4 b4 0 pwl(0 0 {held+30n} 0 {held+30n+ramp_b} {vdd})
vb5 b5 0 pwl(0 0 {held+60n} 0 {held+60n+ramp_b} {vdd})
vb6 b6 0 pwl(0 0 {held+100n} 0 {held+100n+ramp_b} {vdd})
vb7 b7 0 pwl(0 0 {held+400n} 0 {held+400n+ramp_b} {vdd})
vb8 b8 0 pwl(0 0 {held+1u} 0 {held+1u+ramp_b} {vdd})
vb9 b9 0 pwl(0 0 {held+10u} 0 {held+10u+ramp_b} {vdd})
vb10 b10 0 pwl(0 0 {held+100u} 0 {held+100u+ramp_b} {vdd})
xb1 vgnd b1 side sb1 vpwr vgnd trial
xb2 vgnd b2 side sb2 vpwr vgnd trial
xb3 vgnd b3 side sb3 vpwr vgnd trial
xb4 vgnd b4 side sb4 vpwr vgnd trial
xb5 vgnd b5 side sb5 vpwr vgnd trial
xb6 vgnd b6 side sb6 vpwr vgnd trial
xb7 vgnd b7 side sb7 vpwr vgnd trial
xb8 vgnd b8 side sb8 vpwr vgnd trial
xb9 vgnd b9 side sb9 vpwr vgnd trial
xb10 vgnd b10 side sb10 vpwr vgnd trial

* the characteriser's start: operating point of 100 and 001, X at their power-up levels
vac ac 0 pwl(0 {vdd} 0.05n {vdd} {0.05n+ramp_a} 0)
vbc bc 0 pwl(0 0 0.05n 0 {0.05n+ramp_b} {vdd})
xac ac vgnd vgnd sac vpwr vgnd trial
xbc vgnd bc vpwr sbc vpwr vgnd trial

* A rises from 010, A to COUT when B&!CIN, slew 1.5 ns, 0.5 fF, on signoff's walk
* from X at 0.272 V and at 0.2736 V (the cell's power-up level at ss), and at
* the characteriser's start
vcb cb 0 pwl(0 0 17.8930843n 0 18.0571857n {vdd})
vca ca 0 pwl(0 0 37.20027n 0 39.70027n {vdd})
vcc cc 0 pwl(0 0 0.05n 0 2.55n {vdd})
xc1 ca cb vgnd sc1 vpwr vgnd trial load=0.5f
xc2 ca cb vgnd sc2 vpwr vgnd trial load=0.5f
xcc cc vpwr vgnd scc vpwr vgnd trial load=0.5f

.ic v(xa1.xdut.x)=0.272 v(xa2.xdut.x)=0.272 v(xa3.xdut.x)=0.272 v(xa4.xdut.x)=0.272
+ v(xa5.xdut.x)=0.272 v(xa6.xdut.x)=0.272 v(xa7.xdut.x)=0.272 v(xa8.xdut.x)=0.272
+ v(xa9.xdut.x)=0.272 v(xa10.xdut.x)=0.272
+ v(xb1.xdut.x)=0.272 v(xb2.xdut.x)=0.272 v(xb3.xdut.x)=0.272 v(xb4.xdut.x)=0.272
+ v(xb5.xdut.x)=0.272 v(xb6.xdut.x)=0.272 v(xb7.xdut.x)=0.272 v(xb8.xdut.x)=0.272
+ v(xb9.xdut.x)=0.272 v(xb10.xdut.x)=0.272
+ v(xac.xdut.x)=0.543 v(xbc.xdut.x)=0.5492
+ v(xc1.xdut.x)=0.272 v(xc2.xdut.x)=0.2736 v(xcc.xdut.x)=0.5424

.control
set num_threads=1
set numdgt=10
tran 1n 100.03u 0 10n

* delay and slew of SUM after each hold
let k = 0
foreach hold 2 5 19.6244526 30 60 100 400 1000 10000 100000
  let k = k + 1
  meas tran da trig v(a$&k) val=0.8 fall=1 targ v(sa$&k) val=0.8 fall=1
  meas tran sa trig v(sa$&k) val=1.28 fall=1 targ v(sa$&k) val=0.32 fall=1
  echo HOLD $hold ns A-SUM fall $&da slew $&sa
end
let k = 0
foreach hold 2 5 19.2754526 30 60 100 400 1000 10000 100000
  let k = k + 1
  meas tran db trig v(b$&k) val=0.8 rise=1 targ v(sb$&k) val=0.8 fall=1
  meas tran sb trig v(sb$&k) val=1.28 fall=1 targ v(sb$&k) val=0.32 fall=1
  echo HOLD $hold ns B-SUM fall $&db slew $&sb
end
meas tran da trig v(ac) val=0.8 fall=1 targ v(sac) val=0.8 fall=1
meas tran sa trig v(sac) val=1.28 fall=1 targ v(sac) val=0.32 fall=1
meas tran db trig v(bc) val=0.8 rise=1 targ v(sbc) val=0.8 fall=1
meas tran sb trig v(sbc) val=1.28 fall=1 targ v(sbc) val=0.32 fall=1
echo HOLD characteriser A-SUM fall $&da slew $&sa B-SUM fall $&db slew $&sb

* COUT's rise and X before it
meas tran d1 trig v(ca) val=0.8 rise=1 targ v(xc1.cout) val=0.8 rise=1
meas tran d2 trig v(ca) val=0.8 rise=1 targ v(xc2.cout) val=0.8 rise=1
meas tran dc trig v(cc) val=0.8 rise=1 targ v(xcc.cout) val=0.8 rise=1
meas tran x1 find v(xc1.xdut.x) at=37.19n
meas tran x2 find v(xc2.xdut.x) at=37.19n
echo COUT from 0.272 V: rise $&d1 X $&x1
echo COUT from 0.2736 V: rise $&d2 X $&x2
echo COUT at the characteriser start: rise $&dc X 0.5424

* nodes of the longest walks over their hold, and at the characteriser's start
echo NODES SUM COUT SUM_N X P1 P2 N1 N2
foreach hold 2 5 19.6244526 30 60 100 400 1000 10000 100000
  let at = 19.4312207e-9 + $hold * 1e-9 - 1e-12
  set levels = ( )
  foreach node sa10 xa10.cout xa10.xdut.sumn xa10.xdut.x xa10.xdut.p1 xa10.xdut.p2 xa10.xdut.n1 xa10.xdut.n2
    meas tran level find v($node) at=$&at
    set levels = ( $levels $&level )
  end
  echo NODES 100 held $hold ns $levels
  set levels = ( )
  foreach node sb10 xb10.cout xb10.xdut.sumn xb10.xdut.x xb10.xdut.p1 xb10.xdut.p2 xb10.xdut.n1 xb10.xdut.n2
    meas tran level find v($node) at=$&at
    set levels = ( $levels $&level )
  end
  echo NODES 001 held $hold ns $levels
end
set levels = ( )
foreach node sac xac.cout xac.xdut.sumn xac.xdut.x xac.xdut.p1 xac.xdut.p2 xac.xdut.n1 xac.xdut.n2
  meas tran level find v($node) at=0.04n
  set levels = ( $levels $&level )
end
echo NODES 100 characteriser $levels
set levels = ( )
foreach node sbc xbc.cout xbc.xdut.sumn xbc.xdut.x xbc.xdut.p1 xbc.xdut.p2 xbc.xdut.n1 xbc.xdut.n2
  meas tran level find v($node) at=0.04n
  set levels = ( $levels $&level )
end
echo NODES 001 characteriser $levels
echo DONE
.endc
.end
