* run at tt, 1.2 V, 27 C
.temp 27
.param vdd=1.2
.include cells.spice
vsupply vdd_source 0 pwl(0 0 0.2u {vdd})
.end
