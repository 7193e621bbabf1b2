Wufas half adder levels at ss_100C_1v60
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 100
.param vdd=1.6
.include levels_ha.inc
.end
