* margin_fa13: X levels and majority threshold on wufas__fa13_1's own X
.param vdd=1.8
.param pu=0
.param edge=100p dwell=50n slow=1u

* input walk, one input at a time, each state held for one dwell:
* 000 001, B slowly up to 011 and slowly down to 001, then 101 100 110 010 011 111
.param t1={dwell}
.param t2={t1+dwell}
.param t3={t2+slow}
.param t4={t3+dwell}
.param t5={t4+slow}
.param t6={t5+dwell}
.param t7={t6+dwell}
.param t8={t7+dwell}
.param t9={t8+dwell}
.param t10={t9+dwell}
.param t11={t10+dwell}
.param t12={t11+dwell}
.param tend={t12+1n}
.csparam t1={t1} t2={t2} t4={t4} t6={t6} t7={t7} t8={t8} t9={t9} t10={t10} t11={t11} t12={t12} tend={tend}

vvpwr vpwr 0 {vdd}
va a 0 pwl(0 0 {t6} 0 {t6+edge} {vdd} {t9} {vdd} {t9+edge} 0 {t11} 0 {t11+edge} {vdd})
vb b 0 pwl(0 0 {t2} 0 {t3} {vdd} {t4} {vdd} {t5} 0 {t8} 0 {t8+edge} {vdd})
vcin cin 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t7} {vdd} {t7+edge} 0 {t10} 0 {t10+edge} {vdd})

xdut a b cin cout sum 0 vpwr wufas__fa13_1

* Keep uic off, because with uic the .ic would miss the pieces of X in an RC
* extraction.
.ic v(xdut.X)={pu}

.control
set num_threads=1

* X has no DC path, so this first operating point falls back to optran and
* leaves X at this sample's own power-up level for 000. Any later analysis in
* the session would start X at 0 V, so the level goes to the transient by .ic,
* which ngspice reads again only after reset.
op
let pu_000 = v(xdut.X)
let half = v(vpwr) / 2
set half = "$&half"
print pu_000
alterparam pu = "$&pu_000"
reset

tran 10p $&tend 0 0.2n

* levels at the end of each state
meas tran x_000 find v(xdut.X) at=$&t1
meas tran x_001 find v(xdut.X) at=$&t2
meas tran x_001_again find v(xdut.X) at=$&t6
meas tran x_101 find v(xdut.X) at=$&t7
meas tran x_100 find v(xdut.X) at=$&t8
meas tran x_110 find v(xdut.X) at=$&t9
meas tran x_010 find v(xdut.X) at=$&t10
meas tran x_011 find v(xdut.X) at=$&t11
meas tran x_111 find v(xdut.X) at=$&t12

* The threshold is read on this adder's own inverter, with this sample's
* mismatch and the drawn load on COUT_N, as the level of X where COUT_N
* crosses half the supply while B moves X slowly through it. COUT_N has no DC
* load, so on a slow ramp it follows the inverter's DC curve except for a
* small lag, which makes X read high on the way up and low on the way down.
* We take the mean of the two crossings, which cancels that lag.
meas tran vth_rise find v(xdut.X) when v(xdut.COUTN)=$half fall=1 td=$&t2
meas tran vth_fall find v(xdut.X) when v(xdut.COUTN)=$half rise=1 td=$&t4
let vth = (vth_rise + vth_fall) / 2
print vth
.endc
.end
