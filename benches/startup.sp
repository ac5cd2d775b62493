kimpad startup, bias and core from a supply ramp
* ------------------------------------------------------------------------------
* startup.sp  --  bias start-up and CCO frequency after a supply ramp
* ------------------------------------------------------------------------------

.include analog/kimpad_core.spice

.param ramp_us = 0.1
.param settle  = 3u
.param vcm     = 0.6

* ---------------------------------------------------------------- supply
vsup   vdd    0 pwl(0 0 {ramp_us*1u} {vdd})

* ---------------------------------------------------------------- IF source at rest
vsrc   src    0 {vcm}
rsp    src    inp 500
rsn    src    inn 500

* ---------------------------------------------------------------- bias and core
xbias  vdd 0 ib_gm_out ib_cco ib_buf kimpad_bias
vgm    ib_gm_out ib_gm 0
xcore  vdd 0 inp inn cco_out ib_gm ib_cco kimpad_core

* first stage and bias load of the buffer
xlp    lout   cco_out vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xln    lout   cco_out 0   0   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlb    ib_buf ib_buf  0   0   sg13_lv_nmos w=2u   l=1u    as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire-load estimates
cw1    lout      0 2f
cw2    ib_gm_out 0 3f
cw3    ib_cco    0 3f
cw4    ib_buf    0 3f

* ---------------------------------------------------------------- run
.csparam tstop  = {ramp_us*1u+settle}
.csparam t95    = {0.95*ramp_us*1u}
.csparam tavg   = {ramp_us*1u+settle-100n}
.csparam tring  = {ramp_us*1u+settle-40n}
.csparam vmid   = {vdd/2}

.control
set num_threads=1
save i(vgm) v(cco_out)
tran 20p $&tstop 0 1n

* The final current is averaged over the last 100 ns to take out the ripple
* that the ring couples back into the gm-stage's bias node.
meas tran ifinal avg i(vgm) from=$&tavg to=$&tstop
let ib_ua = ifinal*1e6

* settle_us is the last time after t95 that ib_gm is off by more than 2%.
* A bias that never started has no final value and gets a failing figure.
let settle_us = 1000
if ib_ua > 1
  let outside = (abs(i(vgm)-ifinal) gt 0.02*ifinal) * (time gt t95)
  let tlast = vecmax(time*outside)
  let settle_us = 0
  if tlast > t95
    let settle_us = (tlast-t95)*1e6
  end
end

* CCO frequency over four periods at the end of the run
let fcco_mhz = 0
meas tran tedge1 when v(cco_out)=$&vmid rise=1 from=$&tring
meas tran tedge5 when v(cco_out)=$&vmid rise=5 from=$&tring
if tedge5 > tedge1
  let fcco_mhz = 4/(tedge5-tedge1)*1e-6
end

echo "settle_us = $&settle_us"
echo "ib_ua = $&ib_ua"
echo "fcco_mhz = $&fcco_mhz"
.endc

.end
