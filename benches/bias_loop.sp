kimpad bias_loop, loop gain and step response of the ib_cco loop in the bias
* ------------------------------------------------------------------------------
* bias_loop.sp  --  stability of the ib_cco loop inside the bias
* ------------------------------------------------------------------------------

.include analog/kimpad_core.spice

.param vcm   = 0.6
.param vstep = 0.25
.param vbase = 0.2
.param rstep = 10meg

* ---------------------------------------------------------------- supply
vsup   vdd    0 {vdd}

* ---------------------------------------------------------------- IF source at rest
vsrc   src    0 {vcm}
rsp    src    inp 500
rsn    src    inn 500

* ---------------------------------------------------------------- bias, core and buffer
xbias  vdd 0 ib_gm ib_cco_out ib_buf kimpad_bias
vcco   ib_cco_out ib_cco 0
xcore  vdd 0 inp inn cco_out ib_gm ib_cco kimpad_core
xbuf   vdd 0 cco_out clk ib_buf kimpad_buffer
cclk   clk    0 90f

* wire-load estimates
cwg    ib_gm      0 5f
cwc    ib_cco_out 0 5f
cwb    ib_buf     0 5f

* ---------------------------------------------------------------- probes
* The loop is broken at the gate of xn8 by the bias's own 0 V source vbrk.
* Current is injected on its driving side, vy. Both probes carry no DC.
iinj   0 xbias.vy 0

* Current step into vx through 10 Mohm. The source idles near the DC level of
* vx, so the resistor moves the operating point by a few nA only.
vpls   pls    0 pulse({vbase} {vbase+vstep} 1u 1n 1n 10u 20u)
rstep  pls    xbias.vx {rstep}

* ---------------------------------------------------------------- run
.csparam istep = {vstep/rstep}
.csparam tstep = 1u
.csparam tstop = 3u
.csparam tinit = 0.8u
.csparam tend  = 2.8u

.control
set num_threads=1

* ------------------------------------------------------------ loop gain
* Tian's two injections combined as in Middlebrook's general form,
* T = (Tv*Ti - 1)/(Tv + Ti + 2), exact for a bilateral break. T is the return
* ratio of a negative-feedback loop, closed loop A/(1 + T): positive at low
* frequency, with a phase margin of 180 deg plus its phase at |T| = 1.
* benches/bias_loop_post.py reads the file, checks the sign and prints
* phase_margin_deg.
alter @v.xbias.vbrk[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 1k 10g
let tv = -v(xbias.vy)/v(xbias.vyg)
alter @v.xbias.vbrk[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 10g
let iab = -i(v.xbias.vbrk)
let ti  = -(iab - 1)/iab
let tl  = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata bias_loop_gain.txt tl

* ------------------------------------------------------------ step response
* ib_cco moves by about eight times the step into vx. Overshoot and settling
* to 5% are taken against the change between the averages before the step
* and over the last 200 ns. The ring is not kicked and stays at its balanced
* point, which keeps the run to seconds. A run with the ring running read
* 0.92% of overshoot against 0.81% at tt.
save i(vcco) v(xbias.vy)
tran 1n $&tstop 0 1n
meas tran iinit avg i(vcco) from=$&tinit to=$&tstep
meas tran ifinal avg i(vcco) from=$&tend to=$&tstop
let delta = ifinal - iinit
if abs(delta) < 2*istep
  echo "bias_loop: the step did not reach ib_cco"
  quit 1
end
let dir = delta/abs(delta)
let after = time gt tstep
let beyond = vecmax((i(vcco) - ifinal)*dir*after)
let overshoot_pct = 100*beyond/abs(delta)
let outside = (abs(i(vcco) - ifinal) gt 0.05*abs(delta))*after
let tlast = vecmax(time*outside)
let settle_ns = 0
if tlast > tstep
  let settle_ns = (tlast - tstep)*1e9
end
let step_ua = delta*1e6
echo "overshoot_pct = $&overshoot_pct"
echo "settle_ns = $&settle_ns"
echo "step_ua = $&step_ua"
.endc

.end
