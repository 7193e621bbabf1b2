* wufas__fa26_1 SUM fall slew for CIN rising in 1.5 ns with A low and B high, at the characteriser's largest step and at 2 ps
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/wufas__fa26_1.spice
.temp 25
.option reltol=1e-4

* the characteriser's run: a 20-80% slew of 1.5 ns is a 2.5 ns ramp, 0.5 fF on each output
vdd VPWR 0 1.8
vss VGND 0 0
va A 0 0
vb B 0 1.8
vc CIN 0 pwl(0 0 1n 0 3.5n 1.8)
cls SUM 0 0.5f
clc COUT 0 0.5f
xdut A B CIN COUT SUM VGND VPWR wufas__fa26_1

.control
set num_threads=1
foreach step 0.05n 0.002n
  tran $step 8n
  meas tran slew trig v(SUM) val=1.44 fall=1 targ v(SUM) val=0.36 fall=1
  echo "step $step slew $&slew"
  reset
end
.endc
.end
