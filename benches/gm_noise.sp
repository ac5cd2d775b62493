kimpad gm_noise, input-referred noise of the core at 1.17 MHz
* ------------------------------------------------------------------------------
* gm_noise.sp  --  gm-stage noise referred to the IF input
* ------------------------------------------------------------------------------

.include analog/kimpad_core.spice

.param vcm = 0.6

* ---------------------------------------------------------------- supplies
vdd    vdd    0 {vdd}
vbias  vddb   0 {vdd}

* ---------------------------------------------------------------- bias
xbias  vddb 0 ib_gm ib_cco ib_buf kimpad_bias
xnbuf  ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* wire-load estimates
cwg    ib_gm  0 5f
cwc    ib_cco 0 5f
cwb    ib_buf 0 5f

* ---------------------------------------------------------------- IF source
* The whole AC input is applied on the inp side, while inn sits at the common
* mode through its own 500 ohm. Both source resistors belong to the fixture
* and are kept silent.
vsp    srcp   0    dc {vcm} ac 1
vsn    srcn   0    dc {vcm}
rsp    srcp   inp  500 noisy=0
rsn    srcn   inn  500 noisy=0

* ---------------------------------------------------------------- core
xcore  vdd 0 inp inn cco_out ib_gm ib_cco kimpad_core
* wire-load estimate
cl     cco_out 0 2f

* ---------------------------------------------------------------- run
.control
set num_threads=1
noise v(xcore.ictrl) vsp lin 1 1.17meg 1.17meg
setplot noise1
let vn_nv_rthz = inoise_spectrum*1e9
echo "vn_nv_rthz = $&vn_nv_rthz"
.endc
.end
