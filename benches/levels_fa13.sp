* wufas__fa13_1: settled SUM and COUT and the supply current in each input state

vhigh high 0 {vdd}
vlow low 0 0

* one copy per input state, each on a supply of its own so that its current is
* the copy's alone
v000 vpwr000 0 {vdd}
v001 vpwr001 0 {vdd}
v010 vpwr010 0 {vdd}
v011 vpwr011 0 {vdd}
v100 vpwr100 0 {vdd}
v101 vpwr101 0 {vdd}
v110 vpwr110 0 {vdd}
v111 vpwr111 0 {vdd}

* ports A B CIN COUT SUM VGND VPWR
xdut000 low low low cout000 sum000 low vpwr000 wufas__fa13_1
xdut001 low low high cout001 sum001 low vpwr001 wufas__fa13_1
xdut010 low high low cout010 sum010 low vpwr010 wufas__fa13_1
xdut011 low high high cout011 sum011 low vpwr011 wufas__fa13_1
xdut100 high low low cout100 sum100 low vpwr100 wufas__fa13_1
xdut101 high low high cout101 sum101 low vpwr101 wufas__fa13_1
xdut110 high high low cout110 sum110 low vpwr110 wufas__fa13_1
xdut111 high high high cout111 sum111 low vpwr111 wufas__fa13_1

.control
set num_threads=1

* X has no DC path, so this first and only analysis falls back to ngspice's
* own ramp of the sources, which leaves every X at its power-up level for its
* copy's inputs. A second analysis in this session would start X at 0 V.
op

let supply = v(high)

* levels in percent of the supply
let sum_000_pct = 100 * v(sum000) / supply
let cout_000_pct = 100 * v(cout000) / supply
let sum_111_pct = 100 * v(sum111) / supply
let cout_111_pct = 100 * v(cout111) / supply

* worst of all eight states
let lows = vector(4)
let highs = vector(4)
let lows[0] = v(sum000)
let lows[1] = v(sum011)
let lows[2] = v(sum101)
let lows[3] = v(sum110)
let highs[0] = v(sum001)
let highs[1] = v(sum010)
let highs[2] = v(sum100)
let highs[3] = v(sum111)
let sum_low_pct = 100 * vecmax(lows) / supply
let sum_high_pct = 100 * vecmin(highs) / supply
let lows[0] = v(cout000)
let lows[1] = v(cout001)
let lows[2] = v(cout010)
let lows[3] = v(cout100)
let highs[0] = v(cout011)
let highs[1] = v(cout101)
let highs[2] = v(cout110)
let highs[3] = v(cout111)
let cout_low_pct = 100 * vecmax(lows) / supply
let cout_high_pct = 100 * vecmin(highs) / supply

* supply current, uA drawn from VPWR
let idd_000_ua = -1e6 * i(v000)
let idd_111_ua = -1e6 * i(v111)
let mixed = vector(6)
let mixed[0] = -1e6 * i(v001)
let mixed[1] = -1e6 * i(v010)
let mixed[2] = -1e6 * i(v011)
let mixed[3] = -1e6 * i(v100)
let mixed[4] = -1e6 * i(v101)
let mixed[5] = -1e6 * i(v110)
let idd_mixed_ua = vecmax(mixed)

* X at power-up, beside the characteriser's levels
let x_000_v = v(xdut000.x)
let x_111_v = v(xdut111.x)

print sum_000_pct cout_000_pct sum_111_pct cout_111_pct
print sum_low_pct sum_high_pct cout_low_pct cout_high_pct
print idd_000_ua idd_111_ua idd_mixed_ua
print x_000_v x_111_v
.endc
.end
