* wufas__fa26_1 schematic levels at tt, 1.8 V, 25 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd=1.8
.include levels_fa26.sp
.end
