Wufas majority adders: settled SUM and COUT levels over all 56 input transitions
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd=1.8 period=1u edge=50p
.csparam period={period}

.include ../cells/wufas__mcap.spice
.include ../cells/wufas__inv_1.spice
.include ../cells/wufas__fa13_1.spice
.include ../cells/wufas__fa15_1.spice

* inverted input data, one vector per period, walking every ordered pair of
* the 8 vectors once (an Euler circuit from 000 back to 000)
VAN an 0 PWL(
+ 0 {vdd} {7*period} {vdd} {7*period+edge} 0 {8*period} 0
+ {8*period+edge} {vdd} {9*period} {vdd} {9*period+edge} 0 {10*period} 0
+ {10*period+edge} {vdd} {11*period} {vdd} {11*period+edge} 0
+ {12*period} 0 {12*period+edge} {vdd} {13*period} {vdd}
+ {13*period+edge} 0 {14*period} 0 {14*period+edge} {vdd}
+ {19*period} {vdd} {19*period+edge} 0 {20*period} 0
+ {20*period+edge} {vdd} {21*period} {vdd} {21*period+edge} 0
+ {22*period} 0 {22*period+edge} {vdd} {23*period} {vdd}
+ {23*period+edge} 0 {24*period} 0 {24*period+edge} {vdd}
+ {25*period} {vdd} {25*period+edge} 0 {26*period} 0
+ {26*period+edge} {vdd} {29*period} {vdd} {29*period+edge} 0
+ {30*period} 0 {30*period+edge} {vdd} {31*period} {vdd}
+ {31*period+edge} 0 {32*period} 0 {32*period+edge} {vdd}
+ {33*period} {vdd} {33*period+edge} 0 {34*period} 0
+ {34*period+edge} {vdd} {35*period} {vdd} {35*period+edge} 0
+ {36*period} 0 {36*period+edge} {vdd} {37*period} {vdd}
+ {37*period+edge} 0 {38*period} 0 {38*period+edge} {vdd}
+ {39*period} {vdd} {39*period+edge} 0 {40*period} 0
+ {40*period+edge} {vdd} {41*period} {vdd} {41*period+edge} 0
+ {42*period} 0 {42*period+edge} {vdd} {43*period} {vdd}
+ {43*period+edge} 0 {56*period} 0 {56*period+edge} {vdd}
+ )
VBN bn 0 PWL(
+ 0 {vdd} {3*period} {vdd} {3*period+edge} 0 {4*period} 0
+ {4*period+edge} {vdd} {5*period} {vdd} {5*period+edge} 0 {6*period} 0
+ {6*period+edge} {vdd} {11*period} {vdd} {11*period+edge} 0
+ {12*period} 0 {12*period+edge} {vdd} {13*period} {vdd}
+ {13*period+edge} 0 {14*period} 0 {14*period+edge} {vdd}
+ {15*period} {vdd} {15*period+edge} 0 {16*period} 0
+ {16*period+edge} {vdd} {17*period} {vdd} {17*period+edge} 0
+ {18*period} 0 {18*period+edge} {vdd} {23*period} {vdd}
+ {23*period+edge} 0 {24*period} 0 {24*period+edge} {vdd}
+ {25*period} {vdd} {25*period+edge} 0 {29*period} 0
+ {29*period+edge} {vdd} {30*period} {vdd} {30*period+edge} 0
+ {31*period} 0 {31*period+edge} {vdd} {32*period} {vdd}
+ {32*period+edge} 0 {37*period} 0 {37*period+edge} {vdd}
+ {38*period} {vdd} {38*period+edge} 0 {39*period} 0
+ {39*period+edge} {vdd} {40*period} {vdd} {40*period+edge} 0
+ {44*period} 0 {44*period+edge} {vdd} {47*period} {vdd}
+ {47*period+edge} 0 {48*period} 0 {48*period+edge} {vdd}
+ {49*period} {vdd} {49*period+edge} 0 {50*period} 0
+ {50*period+edge} {vdd} {51*period} {vdd} {51*period+edge} 0
+ {52*period} 0 {52*period+edge} {vdd} {53*period} {vdd}
+ {53*period+edge} 0 {56*period} 0 {56*period+edge} {vdd}
+ )
VCN cn 0 PWL(
+ 0 {vdd} {1*period} {vdd} {1*period+edge} 0 {2*period} 0
+ {2*period+edge} {vdd} {5*period} {vdd} {5*period+edge} 0 {6*period} 0
+ {6*period+edge} {vdd} {9*period} {vdd} {9*period+edge} 0 {10*period} 0
+ {10*period+edge} {vdd} {13*period} {vdd} {13*period+edge} 0
+ {15*period} 0 {15*period+edge} {vdd} {16*period} {vdd}
+ {16*period+edge} 0 {19*period} 0 {19*period+edge} {vdd}
+ {20*period} {vdd} {20*period+edge} 0 {23*period} 0
+ {23*period+edge} {vdd} {24*period} {vdd} {24*period+edge} 0
+ {26*period} 0 {26*period+edge} {vdd} {27*period} {vdd}
+ {27*period+edge} 0 {28*period} 0 {28*period+edge} {vdd}
+ {31*period} {vdd} {31*period+edge} 0 {32*period} 0
+ {32*period+edge} {vdd} {35*period} {vdd} {35*period+edge} 0
+ {37*period} 0 {37*period+edge} {vdd} {38*period} {vdd}
+ {38*period+edge} 0 {41*period} 0 {41*period+edge} {vdd}
+ {42*period} {vdd} {42*period+edge} 0 {44*period} 0
+ {44*period+edge} {vdd} {45*period} {vdd} {45*period+edge} 0
+ {46*period} 0 {46*period+edge} {vdd} {49*period} {vdd}
+ {49*period+edge} 0 {51*period} 0 {51*period+edge} {vdd}
+ {52*period} {vdd} {52*period+edge} 0 {54*period} 0
+ {54*period+edge} {vdd} {55*period} {vdd} {55*period+edge} 0
+ {56*period} 0 {56*period+edge} {vdd}
+ )

* supplies: one per cell, one for drivers and loads
VDRV vdrv 0 {vdd}
V13 vdd13 0 {vdd}
V15 vdd15 0 {vdd}

* fa13: drivers, cell, one inverter load on each output
XDA13 an a13 0 vdrv wufas__inv_1
XDB13 bn b13 0 vdrv wufas__inv_1
XDC13 cn c13 0 vdrv wufas__inv_1
X13 a13 b13 c13 cout13 sum13 0 vdd13 wufas__fa13_1
XLS13 sum13 sumload13 0 vdrv wufas__inv_1
XLC13 cout13 coutload13 0 vdrv wufas__inv_1

* fa15
XDA15 an a15 0 vdrv wufas__inv_1
XDB15 bn b15 0 vdrv wufas__inv_1
XDC15 cn c15 0 vdrv wufas__inv_1
X15 a15 b15 c15 cout15 sum15 0 vdd15 wufas__fa15_1
XLS15 sum15 sumload15 0 vdrv wufas__inv_1
XLC15 cout15 coutload15 0 vdrv wufas__inv_1

* X has no DC path. The first analysis of a session falls back to optran and
* leaves X at its power-up level for the inputs at time 0 (000). Later
* analyses start X at 0 V, so the transient takes X from .ic instead.
.param xs13=0 xs15=0
.ic v(x13.x)={xs13} v(x15.x)={xs15}

.control
set num_threads=1
set rndseed=1

* power-up level of X at 000
op
foreach cell 13 15
  let xs = v(x{$cell}.x)
  echo "powerup fa$cell $&xs"
  alterparam xs$cell = $&xs
end
reset

* the step scales with the period, and the PWL corners still force short
* steps at every edge
let tstop = 57*period
let tstep = period/250
tran $&tstep $&tstop
foreach cell 13 15
  let xstart = v(x{$cell}.x)[0]
  echo "start fa$cell $&xstart"
end

* levels at the end and the middle of each vector, supply current over its
* last tenth, X at its end
let k = 0
foreach state 000 001 000 010 000 011 000 100 000 101 000 110 000 111 001 010 001 011 001 100 001 101 001 110 001 111 010 011 010 100 010 101 010 110 010 111 011 100 011 101 011 110 011 111 100 101 100 110 100 111 101 110 101 111 110 111 000
  let tend = (k+0.99)*period
  let tmid = (k+0.5)*period
  let tfrom = (k+0.89)*period
  foreach cell 13 15
    meas tran sumend find v(sum$cell) at=$&tend
    meas tran coutend find v(cout$cell) at=$&tend
    meas tran summid find v(sum$cell) at=$&tmid
    meas tran coutmid find v(cout$cell) at=$&tmid
    meas tran supply avg i(v$cell) from=$&tfrom to=$&tend
    meas tran xend find v(x{$cell}.x) at=$&tend
    let idd = -1e6*supply
    echo "level fa$cell $&k $state $&sumend $&coutend $&summid $&coutmid $&idd $&xend"
  end
  let k = k + 1
end
echo "done"
.endc
.end
