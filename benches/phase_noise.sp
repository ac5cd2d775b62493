kimpad phase_noise, CCO phase noise at 1.17 MHz offset from the control path
* ------------------------------------------------------------------------------
* phase_noise.sp  --  .noise estimate of the CCO phase noise
* ------------------------------------------------------------------------------

.include analog/kimpad_core.spice

.param vcm    = 0.6
.param vstep  = 2m

* ---------------------------------------------------------------- supply
vdd    vdd    0 {vdd}

* ---------------------------------------------------------------- bias
* ib_cco passes a sense source, because the ring's current scales with it.
xbias  vdd 0 ib_gm ib_ccob ib_buf kimpad_bias
vicco  ib_ccob ib_cco 0
* wire-load estimates
cwg    ib_gm  0 5f
cwc    ib_cco 0 5f
cwb    ib_buf 0 5f

* ---------------------------------------------------------------- IF source
* As in gm_noise: the AC input is applied on the inp side and both source
* resistors are silent, so only the circuit's own noise is counted.
vsp    srcp   0    dc {vcm} ac 1
vsn    srcn   0    dc {vcm}
rsp    srcp   inp  500 noisy=0
rsn    srcn   inn  500 noisy=0

* ---------------------------------------------------------------- core and buffer
xcore  vdd 0 inp inn cco_out ib_gm ib_cco kimpad_core
xbuf   vdd 0 cco_out clk ib_buf kimpad_buffer
* clock pins of the CCO-domain logic, load estimate
cclk   clk    0 90f

* absolute temperature as a voltage
btk    tk     0 v = temper+273.15

* Start the ring away from its balanced operating point.
.ic v(cco_out)=0

* ---------------------------------------------------------------- constants
.csparam vmid    = {0.5*vdd}
.csparam vsupply = {vdd}
.csparam vplus   = {vcm+0.5*vstep}
.csparam vminus  = {vcm-0.5*vstep}
.csparam vdiff   = {2*vstep}

* ---------------------------------------------------------------- run
* The estimate covers the noise that reaches ictrl at the DC operating point
* (bias, gm-stage, fold load, the CCO reference sink and the PMOS starving
* diode), referred to the input and turned into frequency noise through the
* static K_VCO. It leaves out the own noise of the NMOS starving reference
* on vbn, which never reaches ictrl, and the ring's switching noise, which a
* .noise at a DC operating point cannot see. A probe of vbn on the extracted
* core at tt put the former at 0.1 to 0.4 dB of the estimate. The ring is
* given its own order-of-magnitude term (pn_ring_dbc_hz) from the
* single-ended ring expression of Jitter and Phase Noise in Ring Oscillators
* (Hajimiri, Limotyrakis and Lee, IEEE JSSC, 1999), with eta = 1 and
* V_char = 0.2 V.
.control
set num_threads=1
let offset = 1.17meg

* control-path noise
noise v(xcore.ictrl) vsp lin 1 1.17meg 1.17meg
setplot noise1
let vn_in = inoise_spectrum
if vn_in > 0 and vn_in < 1e-3
  let vn_nv_rthz = vn_in*1e9
  echo "vn_nv_rthz = $&vn_nv_rthz"
  set vn_in = $&vn_in
else
  echo "phase_noise: no finite noise figure"
  quit 1
end

* ring current
op
let ib_ua = -i(vicco)*1e6
let kelvin = v(tk)
set kelvin = $&kelvin
set ib_ua = $&ib_ua
if ib_ua < 1 or ib_ua > 100
  echo "phase_noise: ib_cco of $&ib_ua uA is off its range"
  quit 1
end

* static K_VCO
* Each run settles for 40 ns and then times 20 CCO periods at a fixed input.
alter vsp dc = $&vplus
alter vsn dc = $&vminus
tran 20p 250n 0 40p
meas tran tp1 when v(cco_out)=$&vmid rise=1 td=40n
meas tran tp2 when v(cco_out)=$&vmid rise=21 td=40n
let fplus = 20/(tp2-tp1)
set fplus = $&fplus
alter vsp dc = $&vminus
alter vsn dc = $&vplus
tran 20p 250n 0 40p
meas tran tm1 when v(cco_out)=$&vmid rise=1 td=40n
meas tran tm2 when v(cco_out)=$&vmid rise=21 td=40n
let fminus = 20/(tm2-tm1)
let kvco = ($fplus - fminus)/vdiff
let fnom = 0.5*($fplus+fminus)
if kvco <= 0
  echo "phase_noise: the CCO frequency does not rise with the input"
  quit 1
end
let kvco_mhz_per_mv = kvco*1e-9
let fnom_mhz = fnom*1e-6
echo "kvco_static_mhz_per_mv = $&kvco_mhz_per_mv"
echo "fnom_static_mhz = $&fnom_mhz"

* phase noise, L = S_f/(2 df^2)
let sf = (kvco*$vn_in)^2
let pn_dbc_hz = 10*log10(sf/(2*offset^2))
echo "pn_dbc_hz = $&pn_dbc_hz"

* ring term
* The ring draws about 1.44 ib_cco on average: the PMOS starving devices are
* 2.4 times the control diode, which carries 0.6 ib_cco at zero input, and
* about one stage charges at any time.
let pring = vsupply*1.44*$ib_ua*1e-6
let lring = (8/3)*(1.380649e-23*$kelvin/pring)*(vsupply/0.2)*(fnom/offset)^2
let pn_ring_dbc_hz = 10*log10(lring)
echo "pn_ring_dbc_hz = $&pn_ring_dbc_hz"
.endc
.end
