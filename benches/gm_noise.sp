kimpad gm_noise, input-referred noise of the core at 1.17 MHz
* ------------------------------------------------------------------------------
* gm_noise.sp  --  gm-stage noise referred to the IF input
* ------------------------------------------------------------------------------

.include analog/kimpad_core.spice

.param vcm = 0.6

* ---------------------------------------------------------------- supply
vdd    vdd    0 {vdd}

* ---------------------------------------------------------------- bias
xbias  vdd 0 ib_gm ib_cco ib_buf kimpad_bias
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

* ---------------------------------------------------------------- core and buffer
xcore  vdd 0 inp inn cco_out ib_gm ib_cco kimpad_core
xbuf   vdd 0 cco_out clk ib_buf kimpad_buffer
* clock pins of the CCO-domain logic, load estimate
cclk   clk    0 90f

* ---------------------------------------------------------------- run
.control
set num_threads=1
noise v(xcore.ictrl) vsp lin 1 1.17meg 1.17meg
setplot noise1
let vn_nv_rthz = inoise_spectrum*1e9
if vn_nv_rthz > 0 and vn_nv_rthz < 1e6
  echo "vn_nv_rthz = $&vn_nv_rthz"
else
  echo "gm_noise: no finite noise figure"
  quit 1
end
.endc
.end
