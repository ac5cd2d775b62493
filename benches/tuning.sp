kimpad tuning, core with a 5 mV peak tone at 1.17 MHz
* ------------------------------------------------------------------------------
* tuning.sp  --  CCO frequency against the IF input
* ------------------------------------------------------------------------------

.include analog/kimpad_core.spice

.param fif = 1.17meg
.param vpk = 5m
.param vcm = 0.6

* ---------------------------------------------------------------- supplies
* Bias and buffer run from their own sources, so i(vdd) is the core alone.
vdd    vdd    0 {vdd}
vbias  vddb   0 {vdd}
vload  vddl   0 {vdd}

* ---------------------------------------------------------------- bias
xbias  vddb 0 ib_gm ib_cco ib_buf kimpad_bias
* wire-load estimates
cwg    ib_gm  0 5f
cwc    ib_cco 0 5f
cwb    ib_buf 0 5f

* ---------------------------------------------------------------- IF source
vsp    srcp   0 sin({vcm} {vpk/2} {fif} 0 0 0)
vsn    srcn   0 sin({vcm} {vpk/2} {fif} 0 0 180)
rsp    srcp   inp 500
rsn    srcn   inn 500

* ---------------------------------------------------------------- core and load
xcore  vdd 0 inp inn cco_out ib_gm ib_cco kimpad_core

xbuf   vddl 0 cco_out clk ib_buf kimpad_buffer
* clock pins of the CCO-domain logic, load estimate
cclk   clk    0 90f

* Start the ring away from its balanced operating point.
.ic v(cco_out)=0

* ---------------------------------------------------------------- run
* Two IF periods to settle and one to measure. A 40 ps step limit keeps the
* edge times within 0.5% of a 20 ps run at half the CPU time.
.control
set num_threads=1
save v(cco_out) v(srcp) v(srcn) i(vdd)
tran 20p 2.565u 0 40p
wrdata tuning_wave.txt v(cco_out) v(srcp)-v(srcn)
meas tran icore avg i(vdd) from=1.71u to=2.565u
if icore < 0
  let core_ua = -icore*1e6
  echo "core_current_ua = $&core_ua"
else
  echo "tuning: core current measure failed"
  quit 1
end
.endc
.end
