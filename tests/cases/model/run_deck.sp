* run at ss_cold, 1.08 V, -40 C
.lib models/cornerMOSlv.lib mos_ss
.lib models/cornerMOShv.lib mos_ss
.lib models/cornerRES.lib res_wcs
.lib models/cornerCAP.lib cap_wcs
.lib models/cornerHBT.lib hbt_wcs
.lib models/cornerDIO.lib dio_ss
.include models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-3
.temp -40
.param vdd=1.08
.param phase_deg=73.125
.include cells.spice
.param phase_deg  = 73.125
vsupply vdd_source 0 pwl(0 0 0.2u {vdd})
.end
