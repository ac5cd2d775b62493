kimpad cco_sweep, CCO frequency against a static differential input
* ------------------------------------------------------------------------------
* cco_sweep.sp  --  static tuning curve of the core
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
vsp    srcp   0 {vcm}
vsn    srcn   0 {vcm}
rsp    srcp   inp 500
rsn    srcn   inn 500

* ---------------------------------------------------------------- core and buffer
xcore  vdd 0 inp inn cco_out ib_gm ib_cco kimpad_core
xbuf   vdd 0 cco_out clk ib_buf kimpad_buffer
* clock pins of the CCO-domain logic, load estimate
cclk   clk    0 90f

* Start the ring away from its balanced operating point.
.ic v(cco_out)=0

* ---------------------------------------------------------------- run
* Each point settles for 40 ns and then times 20 CCO periods.
.csparam vmid = {0.5*vdd}
.csparam vmean = {vcm}

.control
set num_threads=1
foreach vin_mv -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6
  let vplus = vmean + 0.5e-3*$vin_mv
  let vminus = vmean - 0.5e-3*$vin_mv
  alter vsp dc = $&vplus
  alter vsn dc = $&vminus
  tran 20p 250n 0 40p
  meas tran tfirst when v(cco_out)=$&vmid rise=1 td=40n
  meas tran tlast when v(cco_out)=$&vmid rise=21 td=40n
  let fcco_mhz = 20/(tlast-tfirst)*1e-6
  echo "sweep_point = $vin_mv $&fcco_mhz"
  destroy all
end
.endc
.end
