* wufas__fa13_1 SUM fall against the hold of its starting state, tt_025C_1v80
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/wufas__fa13_1.spice
.temp 25
* The long quiet holds let the step grow to 10 ns, and at reltol = 1e-4 that
* moved the ss delays by up to 30 ps, so the tolerance is tighter than usual.
.option reltol=1e-5

vpwr vpwr 0 1.8
vgnd vgnd 0 0

* adder with the grid point's load on both outputs
.subckt trial a b cin sum vpwr vgnd
xdut a b cin cout sum vgnd vpwr wufas__fa13_1
csum sum vgnd 1.655f
ccout cout vgnd 1.655f
.ends

* signoff's walk: 000 with X at 0.272 V, then the side input rises by 13.4415 ns
.param vdd=1.8 side=13.3282461n held=13.4414939n ramp=0.2041667n
vside side 0 pwl(0 0 {side} 0 {held} {vdd})

* A falls from 100, A to SUM when !B&!CIN, slew 0.1225 ns
va1 a1 0 pwl(0 0 {side} 0 {held} {vdd} {held+2n} {vdd} {held+2n+ramp} 0)
va2 a2 0 pwl(0 0 {side} 0 {held} {vdd} {held+5n} {vdd} {held+5n+ramp} 0)
va3 a3 0 pwl(0 0 {side} 0 {held} {vdd} {held+13.4303294n} {vdd} {held+13.4303294n+ramp} 0)
va4 a4 0 pwl(0 0 {side} 0 {held} {vdd} {held+30n} {vdd} {held+30n+ramp} 0)
va5 a5 0 pwl(0 0 {side} 0 {held} {vdd} {held+60n} {vdd} {held+60n+ramp} 0)
va6 a6 0 pwl(0 0 {side} 0 {held} {vdd} {held+100n} {vdd} {held+100n+ramp} 0)
va7 a7 0 pwl(0 0 {side} 0 {held} {vdd} {held+400n} {vdd} {held+400n+ramp} 0)
va8 a8 0 pwl(0 0 {side} 0 {held} {vdd} {held+1u} {vdd} {held+1u+ramp} 0)
va9 a9 0 pwl(0 0 {side} 0 {held} {vdd} {held+10u} {vdd} {held+10u+ramp} 0)
va10 a10 0 pwl(0 0 {side} 0 {held} {vdd} {held+100u} {vdd} {held+100u+ramp} 0)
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

* B rises from 001, B to SUM when !A&CIN, slew 0.1225 ns
vb1 b1 0 pwl(0 0 {held+2n} 0 {held+2n+ramp} {vdd})
vb2 b2 0 pwl(0 0 {held+5n} 0 {held+5n+ramp} {vdd})
vb3 b3 0 pwl(0 0 {held+13.4303294n} 0 {held+13.4303294n+ramp} {vdd})
vb4 b4 0 pwl(0 0 {held+30n} 0 {held+30n+ramp} {vdd})
vb5 b5 0 pwl(0 0 {held+60n} 0 {held+60n+ramp} {vdd})
vb6 b6 0 pwl(0 0 {held+100n} 0 {held+100n+ramp} {vdd})
vb7 b7 0 pwl(0 0 {held+400n} 0 {held+400n+ramp} {vdd})
vb8 b8 0 pwl(0 0 {held+1u} 0 {held+1u+ramp} {vdd})
vb9 b9 0 pwl(0 0 {held+10u} 0 {held+10u+ramp} {vdd})
vb10 b10 0 pwl(0 0 {held+100u} 0 {held+100u+ramp} {vdd})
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
vac ac 0 pwl(0 {vdd} 0.05n {vdd} {0.05n+ramp} 0)
vbc bc 0 pwl(0 0 0.05n 0 {0.05n+ramp} {vdd})
xac ac vgnd vgnd sac vpwr vgnd trial
xbc vgnd bc vpwr sbc vpwr vgnd trial

.ic v(xa1.xdut.x)=0.272 v(xa2.xdut.x)=0.272 v(xa3.xdut.x)=0.272 v(xa4.xdut.x)=0.272
+ v(xa5.xdut.x)=0.272 v(xa6.xdut.x)=0.272 v(xa7.xdut.x)=0.272 v(xa8.xdut.x)=0.272
+ v(xa9.xdut.x)=0.272 v(xa10.xdut.x)=0.272
+ v(xb1.xdut.x)=0.272 v(xb2.xdut.x)=0.272 v(xb3.xdut.x)=0.272 v(xb4.xdut.x)=0.272
+ v(xb5.xdut.x)=0.272 v(xb6.xdut.x)=0.272 v(xb7.xdut.x)=0.272 v(xb8.xdut.x)=0.272
+ v(xb9.xdut.x)=0.272 v(xb10.xdut.x)=0.272
+ v(xac.xdut.x)=0.5613 v(xbc.xdut.x)=0.5681

.control
set num_threads=1
set numdgt=10
tran 1n 100.02u 0 10n

* delay and slew of SUM after each hold
let k = 0
foreach hold 2 5 13.4303294 30 60 100 400 1000 10000 100000
  let k = k + 1
  meas tran da trig v(a$&k) val=0.9 fall=1 targ v(sa$&k) val=0.9 fall=1
  meas tran sa trig v(sa$&k) val=1.44 fall=1 targ v(sa$&k) val=0.36 fall=1
  meas tran db trig v(b$&k) val=0.9 rise=1 targ v(sb$&k) val=0.9 fall=1
  meas tran sb trig v(sb$&k) val=1.44 fall=1 targ v(sb$&k) val=0.36 fall=1
  echo HOLD $hold ns A-SUM fall $&da slew $&sa B-SUM fall $&db slew $&sb
end
meas tran da trig v(ac) val=0.9 fall=1 targ v(sac) val=0.9 fall=1
meas tran sa trig v(sac) val=1.44 fall=1 targ v(sac) val=0.36 fall=1
meas tran db trig v(bc) val=0.9 rise=1 targ v(sbc) val=0.9 fall=1
meas tran sb trig v(sbc) val=1.44 fall=1 targ v(sbc) val=0.36 fall=1
echo HOLD characteriser A-SUM fall $&da slew $&sa B-SUM fall $&db slew $&sb

* nodes of the longest walks over their hold, and at the characteriser's start
echo NODES SUM COUT SUM_N X P1 P2 N1 N2
foreach hold 2 5 13.4303294 30 60 100 400 1000 10000 100000
  let at = 13.4414939e-9 + $hold * 1e-9 - 1e-12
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
