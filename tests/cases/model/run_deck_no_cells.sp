* run at tt, 1.2 V, 27 C
.lib models/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
vsupply vdd_source 0 pwl(0 0 0.2u {vdd})
.end
