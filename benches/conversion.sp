kimpad conversion, 16 windows on transistors with the logic in d_cosim
* ------------------------------------------------------------------------------
* conversion.sp  --  16-window conversion, transistors and logic
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- settings
.param phase_deg  = 73.125
.param f_if       = 1.17meg
.param t_ref      = {1/(32*f_if)}
.param t_edge     = 100p
.param td_ref     = 0.1u
* Tick 0 starts on the second rising clk_ref edge after rst_n rises.
.param frame_edge = 47
.param t_frame    = {td_ref + t_edge/2 + frame_edge*t_ref}
.param v_if       = 2.5m
.param v_cm       = 0.6
.param en_if      = 20n
.param dt_noise   = 1n
.param noise_seed = 1
.param t_rst      = {td_ref + (frame_edge - 1.5)*t_ref}
.param t_start    = {td_ref + (frame_edge + 0.5)*t_ref}
* The tran step is also ngspice's step limit. At 80 ps the unrounded phase
* stays within 0.02 deg of gear integration at 50 ps.
.param t_step     = 80p
.param t_stop     = 20u

* IF phase: inp - inn = 2*v_if*cos(2*pi*f_if*(t - t_frame) - phase)
.param if_deg = {90 - phase_deg - 360*f_if*t_frame}

* ---------------------------------------------------------------- supply
vsupply vdd_source 0 pwl(0 0 0.2u {vdd})
rsupply vdd_source vdd 0.5

* ---------------------------------------------------------------- analog blocks
.include analog/kimpad_core.spice
xbias vdd 0 ib_gm ib_cco ib_buf kimpad_bias
xcore vdd 0 inp inn cco ib_gm ib_cco kimpad_core
xbuffer vdd 0 cco clk_cco ib_buf kimpad_buffer

* 25 clock pins of 2.8 fF and the clock wire
cclock clk_cco 0 90f

* ---------------------------------------------------------------- IF source
* Seeded noise at the input, density from the gm_noise bench at tt. The noise
* starts at tick 0 of the frame that takes the start request, one frame ahead
* of the conversion, so the draw that the conversion sees stays the same when
* the power-up is made longer or shorter.
vifp ifp_source 0 sin({v_cm} {v_if} {f_if} 0 0 {if_deg})
vifn ifn_source 0 sin({v_cm} {v_if} {f_if} 0 0 {if_deg + 180})
vnoise ifp_noisy ifp_source dc 0 trrandom(2 {dt_noise} {t_frame} {en_if/sqrt(2*dt_noise)} 0)
rifp ifp_noisy inp 500
rifn ifn_source inn 500

* ---------------------------------------------------------------- reference and control
vref ref_source 0 pulse(0 {vdd} {td_ref} {t_edge} {t_edge} {t_ref/2 - t_edge} {t_ref})
rref ref_source clk_ref 200
cref clk_ref 0 5f
vrst rst_source 0 pwl(0 0 {t_rst} 0 {t_rst + t_edge} {vdd})
rrst rst_source rst_n 200
crst rst_n 0 5f
vstart start_source 0 pwl(0 0 {t_start} 0 {t_start + t_edge} {vdd} {t_start + 2*t_ref} {vdd} {t_start + 2*t_ref + t_edge} 0)
rstart start_source start 200
cstart start 0 5f

* ---------------------------------------------------------------- logic
.model bridge_in adc_bridge(in_low = {0.3*vdd} in_high = {0.7*vdd} rise_delay = 10p fall_delay = 10p)
.model bridge_out dac_bridge(out_low = 0 out_high = 1 out_undef = 0.5 t_rise = 10p t_fall = 10p)
.model logic d_cosim simulation = "$ROOT/build/logic/kimpad_logic.so"

abridge_in [clk_cco clk_ref rst_n start] [d_clk_cco d_clk_ref d_rst_n d_start] bridge_in
* The 5-bit status vector comes ahead of the 32-bit word vector.
alogic [d_clk_cco d_clk_ref d_rst_n d_start]
+ [d_q1 d_q0 d_over d_busy d_miss
+  d_ph16 d_ph15 d_ph14 d_ph13 d_ph12 d_ph11 d_ph10 d_ph9 d_ph8 d_ph7 d_ph6 d_ph5 d_ph4 d_ph3 d_ph2 d_ph1 d_ph0
+  d_code2 d_code1 d_code0 d_fn10 d_fn9 d_fn8 d_fn7 d_fn6 d_fn5 d_fn4 d_fn3 d_fn2 d_fn1 d_fn0 d_done] logic
abridge_out
+ [d_q1 d_q0 d_over d_busy d_miss
+  d_ph16 d_ph15 d_ph14 d_ph13 d_ph12 d_ph11 d_ph10 d_ph9 d_ph8 d_ph7 d_ph6 d_ph5 d_ph4 d_ph3 d_ph2 d_ph1 d_ph0
+  d_code2 d_code1 d_code0 d_fn10 d_fn9 d_fn8 d_fn7 d_fn6 d_fn5 d_fn4 d_fn3 d_fn2 d_fn1 d_fn0 d_done]
+ [q1 q0 over busy miss
+  ph16 ph15 ph14 ph13 ph12 ph11 ph10 ph9 ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0
+  code2 code1 code0 fn10 fn9 fn8 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0 done] bridge_out

* ---------------------------------------------------------------- run
.csparam wanted_deg = {phase_deg}
.csparam f_if_hz    = {f_if}
.csparam seed       = {noise_seed}
.csparam tran_step  = {t_step}
.csparam tran_stop  = {t_stop}

.control
set num_threads = 1

* Conversion-only settings, over the configuration's gear integration. The
* XSPICE devices make ngspice force trtol to 1, which xtrtol=7 undoes.
option method=trap xtrtol=7

* A noise_seed above 1 takes a later record of the seeded stream: the draws
* of the records before it are taken and dropped. setseed cannot be used,
* because the sign-off sets the seed of a deck's sample itself.
let skipped = (seed - 1) * 100000
if skipped > 0
  let dropped = sgauss(vector(skipped))
  unlet dropped
end

save v(clk_cco) v(clk_ref) v(q1) v(q0) v(done) v(over) v(busy) v(miss)
+ v(ifp_noisy) v(ifp_source)
+ v(ph16) v(ph15) v(ph14) v(ph13) v(ph12) v(ph11) v(ph10) v(ph9) v(ph8)
+ v(ph7) v(ph6) v(ph5) v(ph4) v(ph3) v(ph2) v(ph1) v(ph0)
+ v(fn10) v(fn9) v(fn8) v(fn7) v(fn6) v(fn5) v(fn4) v(fn3) v(fn2) v(fn1) v(fn0)

* The run pauses when done rises and goes on for 20 ns, so that every output
* bit has settled, instead of running to t_stop.
stop when v(done) > 0.5
tran $&tran_step $&tran_stop
let last = length(time) - 1
if v(done)[last] < 0.5
  echo "error: done never rose"
  quit 1
end
meas tran t_done when v(done) = 0.5 rise = 1
let t_read = t_done + 20n
delete all
stop when time > $&t_read
resume
let last = length(time) - 1

* ---------------------------------------------------------------- decoded word
let phase_word = 0
let weight = 1
foreach bit ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16
  let phase_word = phase_word + weight * (v($bit)[last] gt 0.5)
  let weight = 2 * weight
end
let fnom_word = 0
let weight = 1
foreach bit fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9 fn10
  let fnom_word = fnom_word + weight * (v($bit)[last] gt 0.5)
  let weight = 2 * weight
end
let over_level = v(over)[last] gt 0.5
let busy_level = v(busy)[last] gt 0.5
let miss_level = v(miss)[last] gt 0.5

let decoded = phase_word * 360 / 131072
let wanted = wanted_deg
let error = decoded - wanted
let error = error - 360 * floor((error + 180) / 360)
let error = abs(error)
let fnom = fnom_word * f_if_hz / 1e6
let done_us = t_done * 1e6
echo "input_deg = $&wanted"
echo "decoded_deg = $&decoded"
echo "phase_error_deg = $&error"
echo "fnom_mhz = $&fnom"
echo "overrange = $&over_level"
echo "busy = $&busy_level"
echo "miscount = $&miss_level"
echo "done_us = $&done_us"

* ---------------------------------------------------------------- waves for the unrounded phase and the model
set wr_singlescale
set wr_vecnames
wrdata conversion_wave.txt v(clk_cco) v(clk_ref) v(q1) v(q0)
let input_noise = v(ifp_noisy) - v(ifp_source)
wrdata conversion_noise.txt input_noise
rusage time tranpoints
.endc
.end
