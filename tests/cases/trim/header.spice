* tt models, with the stand-ins' offset and step
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param vddpix=3.3
