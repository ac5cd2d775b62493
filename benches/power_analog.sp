kimpad power, analog blocks for one IF period on their own supplies
* ------------------------------------------------------------------------------
* power_analog.sp  --  bias, core and buffer supply currents
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- settings
.param f_if     = 1.17meg
.param v_if     = 2.5m
.param v_cm     = 0.6
.param t_ramp   = 0.2u
* Two IF periods to settle, as in the tuning bench, then one to measure.
.param t_start  = {2/f_if}
.param t_stop   = {3/f_if}

* ---------------------------------------------------------------- supplies
vbias   vdd_bias   0 pwl(0 0 {t_ramp} {vdd})
vcore   vdd_core   0 pwl(0 0 {t_ramp} {vdd})
vbuffer vdd_buffer 0 pwl(0 0 {t_ramp} {vdd})

* ---------------------------------------------------------------- analog blocks
xbias   vdd_bias   0 ib_gm ib_cco ib_buf kimpad_bias
xcore   vdd_core   0 inp inn cco ib_gm ib_cco kimpad_core
xbuffer vdd_buffer 0 cco clk_cco ib_buf kimpad_buffer

* 25 clock pins of 2.8 fF and the clock wire
cclock clk_cco 0 90f

* ---------------------------------------------------------------- IF source
* 5 mV peak across inp and inn, 2.5 mV on each side
vifp ifp_source 0 sin({v_cm} {v_if} {f_if} 0 0 0)
vifn ifn_source 0 sin({v_cm} {v_if} {f_if} 0 0 180)
rifp ifp_source inp 500
rifn ifn_source inn 500

* ---------------------------------------------------------------- run
.csparam t_start = {t_start}
.csparam t_stop  = {t_stop}

.control
set num_threads = 1
save time i(vbias) i(vcore) i(vbuffer) v(clk_cco)
tran 20p $&t_stop 0 40p
set wr_singlescale
set wr_vecnames
wrdata power_analog.txt i(vbias) i(vcore) i(vbuffer) v(clk_cco)
echo "window_start = $&t_start"
echo "window_stop = $&t_stop"
rusage time tranpoints
.endc
.end
