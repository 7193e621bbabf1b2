* wufas__fa26_1 schematic: settled SUM and COUT in all 8 input states and after each of the 56 transitions
* Included by levels_fa26_tt.sp and levels_fa26_ss.sp, which set the corner, vdd and the temperature.

.param period=10n edge=50p
.csparam period={period}

.include ../cells/wufas__inv_1.spice
.include ../cells/wufas__fa26_1.spice

* static levels, one copy per input state
vhigh high 0 {vdd}
vlow low 0 0
* ports A B CIN COUT SUM VGND VPWR
xs000 low low low cout000 sum000 low high wufas__fa26_1
xs001 low low high cout001 sum001 low high wufas__fa26_1
xs010 low high low cout010 sum010 low high wufas__fa26_1
xs011 low high high cout011 sum011 low high wufas__fa26_1
xs100 high low low cout100 sum100 low high wufas__fa26_1
xs101 high low high cout101 sum101 low high wufas__fa26_1
xs110 high high low cout110 sum110 low high wufas__fa26_1
xs111 high high high cout111 sum111 low high wufas__fa26_1

* walk: inverted input data, one vector per period, every ordered pair of the
* 8 vectors once (an Euler circuit from 000 back to 000)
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

* inverter drivers, the cell, one inverter load on each output
XDA an a 0 high wufas__inv_1
XDB bn b 0 high wufas__inv_1
XDC cn c 0 high wufas__inv_1
XW a b c cout sum 0 high wufas__fa26_1
XLS sum sumload 0 high wufas__inv_1
XLC cout coutload 0 high wufas__inv_1

.control
set num_threads=1

* static levels in percent of the supply
op
let supply = v(high)
foreach inputs 000 001 010 011 100 101 110 111
  let sumpct = 100 * v(sum{$inputs}) / supply
  let coutpct = 100 * v(cout{$inputs}) / supply
  echo "static $inputs $&sumpct $&coutpct"
end

* walk: levels at the end of each vector, in percent of the supply
let tstop = 57*period
let tstep = period/250
tran $&tstep $&tstop
let supply = v(high)[0]
let k = 0
foreach state 000 001 000 010 000 011 000 100 000 101 000 110 000 111 001 010 001 011 001 100 001 101 001 110 001 111 010 011 010 100 010 101 010 110 010 111 011 100 011 101 011 110 011 111 100 101 100 110 100 111 101 110 101 111 110 111 000
  let tend = (k+0.99)*period
  meas tran sumend find v(sum) at=$&tend
  meas tran coutend find v(cout) at=$&tend
  let sumpct = 100 * sumend / supply
  let coutpct = 100 * coutend / supply
  echo "walk $&k $state $&sumpct $&coutpct"
  let k = k + 1
end
echo "done"
.endc
