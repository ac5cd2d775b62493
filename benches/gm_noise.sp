kimpad gm_noise, input-referred noise of the core at 1.17 MHz
* ------------------------------------------------------------------------------
* gm_noise.sp  --  gm-stage noise referred to the IF input
* ------------------------------------------------------------------------------

.include analog/kimpad_core.spice

.param vcm = 0.6

* ---------------------------------------------------------------- supplies
vdd    vdd    0 {vdd}
vbias  vddb   0 {vdd}

* ---------------------------------------------------------------- bias stand-in
* Same stand-in as the tuning bench, the ideal reference only feeds xbn0.
bref   vddb   nref   i = 10u*(temper+273.15)/300.15
xbn0   nref   nref   0    0    sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xbn1   ib_cco nref   0    0    sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xbn2   pref   nref   0    0    sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xbp0   pref   pref   vddb vddb sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xbp1   ib_gm  pref   vddb vddb sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ---------------------------------------------------------------- IF source
* vsig is the differential input. The 500 ohm source resistors belong to the
* fixture and are kept silent.
vcm    cm     0    {vcm}
vsig   sig    0    dc 0 ac 1
esp    srcp   cm   sig 0  0.5
esn    srcn   cm   sig 0 -0.5
rsp    srcp   inp  500 noisy=0
rsn    srcn   inn  500 noisy=0

* ---------------------------------------------------------------- core
xcore  vdd 0 inp inn cco_out ib_gm ib_cco kimpad_core
* wire-load estimate
cl     cco_out 0 2f

* ---------------------------------------------------------------- run
.control
set num_threads=1
noise v(xcore.ictrl) vsig lin 1 1.17meg 1.17meg
setplot noise1
let vn_nv_rthz = inoise_spectrum*1e9
echo "vn_nv_rthz = $&vn_nv_rthz"
.endc
.end
