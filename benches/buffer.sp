kimpad buffer, clock root driven by the CCO at either end of its tuning range
* ------------------------------------------------------------------------------
* buffer.sp  --  edges, duty cycle, delay and current of the buffer
* ------------------------------------------------------------------------------

.include analog/kimpad_core.spice

* ------------------------------------------------------------------ stimulus
* vin_mv is the core's DC differential input. The tuning bench swings it by
* 5 mV peak, so +5 and -5 hold the ring at fmax and fmin.
.param vin_mv = 5
.param vcm    = 0.6
.param cload  = 90f

* ------------------------------------------------------------------ supplies
* The buffer runs from its own source, so i(vsup) is the buffer alone.
vsup   vdd    0 {vdd}
vcore  vddc   0 {vdd}

* ------------------------------------------------------------------ IF source
vsp    srcp   0 {vcm+vin_mv*0.5m}
vsn    srcn   0 {vcm-vin_mv*0.5m}
rsp    srcp   inp 500
rsn    srcn   inn 500

* ------------------------------------------------------------------ bias, core and buffer
xbias  vddc 0 ib_gm ib_cco ib kimpad_bias
xcore  vddc 0 inp inn in ib_gm ib_cco kimpad_core
xbuf   vdd  0 in clk ib kimpad_buffer
* clock pins of the CCO-domain logic, load estimate
cclk   clk    0 {cload}

* wire-load estimates
cwg    ib_gm  0 5f
cwc    ib_cco 0 5f
cwb    ib     0 5f

* Start the ring away from its balanced operating point.
.ic v(in)=0

* ------------------------------------------------------------------ run
.csparam tstop  = 200n
.csparam tfrom  = 100n
.csparam vlow   = {0.1*vdd}
.csparam vmid   = {0.5*vdd}
.csparam vhigh  = {0.9*vdd}
.save v(in) v(clk) i(vsup)

.control
set num_threads=1
tran 2p $&tstop 0 10p

* ------------------------------------------------------------------ figures
* Every measure follows the first falling edge of clk after 100 ns, well
* after the ring has started. The buffer inverts, and its delay is below half
* a period at every corner.
meas tran tf1   when v(clk)=$&vmid fall=1 from=$&tfrom
meas tran tr1   when v(clk)=$&vmid rise=1 from=$&tf1
meas tran tf2   when v(clk)=$&vmid fall=1 from=$&tr1
meas tran tr2   when v(clk)=$&vmid rise=1 from=$&tf2
meas tran tinf  when v(in)=$&vmid  fall=1 from=$&tf1
meas tran tinr  when v(in)=$&vmid  rise=1 from=$&tr1
meas tran trise trig v(clk) val=$&vlow  rise=1 td=$&tf1 targ v(clk) val=$&vhigh rise=1 td=$&tf1
meas tran tfall trig v(clk) val=$&vhigh fall=1 td=$&tr1 targ v(clk) val=$&vlow  fall=1 td=$&tr1
meas tran iavg  avg i(vsup) from=$&tfrom to=$&tstop

let order = (tf1 lt tinf) and (tinf lt tr1) and (tr1 lt tinr) and (tinr lt tf2) and (tf2 lt tr2)
if order and trise > 0 and tfall > 0 and trise < tr2-tr1 and tfall < tr2-tr1
  let rise_ps  = trise*1e12
  let fall_ps  = tfall*1e12
  let duty_pct = 100*(tf2-tr1)/(tr2-tr1)
  let delay_ps = 0.5*((tr1-tinf)+(tf2-tinr))*1e12
  let fclk_mhz = 1e-6/(tr2-tr1)
  let idd_ua   = -iavg*1e6
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "duty_pct = $&duty_pct"
  echo "delay_ps = $&delay_ps"
  echo "fclk_mhz = $&fclk_mhz"
  echo "idd_ua = $&idd_ua"
else
  echo "buffer: a measure found no edge, or the edges are out of order"
  quit 1
end
.endc

.end
