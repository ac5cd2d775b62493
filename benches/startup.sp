kimpad startup, bias and core from a supply ramp or a forced zero state
* ------------------------------------------------------------------------------
* startup.sp  --  bias start-up and CCO frequency after power-up
* ------------------------------------------------------------------------------

.include analog/kimpad_core.spice

.param ramp_us    = 0.1
.param zero_start = 0
.param window     = 5.5u
.param vcm        = 0.6

* ---------------------------------------------------------------- supply
* With zero_start = 1 the supply stands at vdd from the start and the bias is
* released from its forced zero-current state instead.
vsup   vdd    0 pwl(0 {zero_start*vdd} {ramp_us*1u} {vdd})

* ---------------------------------------------------------------- IF source at rest
vsrc   src    0 {vcm}
rsp    src    inp 500
rsn    src    inn 500

* ---------------------------------------------------------------- bias, core and buffer
xbias  vdd 0 ib_gm_out ib_cco_out ib_buf kimpad_bias
vgm    ib_gm_out  ib_gm  0
vcco   ib_cco_out ib_cco 0
xcore  vdd 0 inp inn cco_out ib_gm ib_cco kimpad_core
xbuf   vdd 0 cco_out clk ib_buf kimpad_buffer
* clock pins of the CCO-domain logic, load estimate
cclk   clk    0 90f

* wire-load estimates
cwg    ib_gm_out  0 5f
cwc    ib_cco_out 0 5f
cwb    ib_buf     0 5f

* ---------------------------------------------------------------- forced zero state
* Only the initial operating point is held. On a ramp every node starts at
* 0 V anyway, so the same lines serve both cases. cco_out is held low as well,
* because a ring released at full supply from its balanced point can stay
* there in simulation.
.ic v(xbias.pgate)={zero_start*vdd} v(xbias.pmir)={zero_start*vdd}
+   v(xbias.vz)={zero_start*vdd} v(xbias.ngate)=0 v(xbias.vx)=0 v(xbias.vy)=0
+   v(cco_out)=0

* ---------------------------------------------------------------- run
.csparam t95    = {0.95*ramp_us*1u*(1-zero_start)}
.csparam tstop  = {0.95*ramp_us*1u*(1-zero_start)+window}
.csparam tavg   = {0.95*ramp_us*1u*(1-zero_start)+window-100n}
.csparam tring  = {0.95*ramp_us*1u*(1-zero_start)+window-40n}
.csparam vmid   = {vdd/2}

.control
set num_threads=1
save i(vgm) i(vcco) v(cco_out)
tran 20p $&tstop 0 1n

* The final currents are averaged over the last 100 ns to take out the ripple
* that the ring couples back into the bias lines.
meas tran igm  avg i(vgm)  from=$&tavg to=$&tstop
meas tran icco avg i(vcco) from=$&tavg to=$&tstop
let ib_ua   = igm*1e6
let icco_ua = -icco*1e6

* settle_us is the last time after t95 that ib_gm or ib_cco is off by more
* than 2%. A bias that never started has no final value and gets a failing
* figure. The run ends 5.5 us after t95, so a late start reads above the
* 5 us limit.
let settle_us = 1000
if ib_ua > 1 and icco_ua > 1
  let after = time gt t95
  let out_gm  = (abs(i(vgm)-igm) gt 0.02*abs(igm))*after
  let out_cco = (abs(i(vcco)-icco) gt 0.02*abs(icco))*after
  let tlast = vecmax(time*((out_gm + out_cco) gt 0))
  let settle_us = 0
  if tlast > t95
    let settle_us = (tlast-t95)*1e6
  end
end

* CCO frequency over four periods at the end of the run, looked for only
* once the bias runs
let fcco_mhz = 0
if settle_us < 1000
  meas tran tedge1 when v(cco_out)=$&vmid rise=1 from=$&tring
  meas tran tedge5 when v(cco_out)=$&vmid rise=5 from=$&tring
  if tedge5 > tedge1
    let fcco_mhz = 4/(tedge5-tedge1)*1e-6
  end
end

echo "settle_us = $&settle_us"
echo "ib_ua = $&ib_ua"
echo "icco_ua = $&icco_ua"
echo "fcco_mhz = $&fcco_mhz"
.endc

.end
