ota_swing at tt: typical devices, resistors and capacitors, 1.8 V, 27 C

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8

.include ota_swing.spice
.end
