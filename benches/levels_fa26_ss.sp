* wufas__fa26_1 schematic levels at ss, 1.6 V, 100 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 100
.param vdd=1.6
.include levels_fa26.sp
.end
