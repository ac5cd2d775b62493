kimpad buffer, 400 MHz ring tap into the clock root
* ------------------------------------------------------------------------------
* buffer.sp  --  edges, duty cycle, delay and current of the buffer
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------ stimulus
* A ring tap modelled as a 10 to 90 percent swing with 400 ps edges behind
* 1 kohm. The load stands in for 25 flop clock pins plus wire.
.param fin_mhz = 400
.param period  = {1u/fin_mhz}
.param edge    = 400p
.param cload   = 90f

vsup  vdd  0 {vdd}
vbias vddb 0 {vdd}
vtap  tap  0 pulse({0.1*vdd} {0.9*vdd} 0 {edge} {edge} {period/2-edge} {period})
rtap  tap  in 1k
cin   in   0  5f

xbuf  vdd 0 in clk ib kimpad_buffer
xbias vddb 0 ib_gm ib_cco ib kimpad_bias
cclk  clk  0 {cload}

* ------------------------------------------------------------------ run
.csparam tstop  = {12*period}
.csparam vlow   = {0.1*vdd}
.csparam vmid   = {0.5*vdd}
.csparam vhigh  = {0.9*vdd}
.csparam tfrom  = {6*period}
.csparam tto    = {10*period}
.save v(in) v(clk) i(vsup)

.control
set num_threads=1
tran 2p $&tstop

* ------------------------------------------------------------------ figures
* every measure starts at the eighth rising edge of clk, well after start-up
meas tran tr8   when v(clk)=$&vmid rise=8
meas tran tr9   when v(clk)=$&vmid rise=9
meas tran tf8   when v(clk)=$&vmid fall=1 from=$&tr8
meas tran tin8  when v(in)=$&vmid  cross=last to=$&tr8
meas tran tinf  when v(in)=$&vmid  rise=1 from=$&tin8
meas tran trise trig v(clk) val=$&vlow  rise=8 targ v(clk) val=$&vhigh rise=8
meas tran tfall trig v(clk) val=$&vhigh fall=8 targ v(clk) val=$&vlow  fall=8
meas tran iavg  avg i(vsup) from=$&tfrom to=$&tto

if tr9 > tf8 and tf8 > tr8 and tinf > tin8 and trise > 0 and tfall > 0
  let rise_ps  = trise*1e12
  let fall_ps  = tfall*1e12
  let duty_pct = 100*(tf8-tr8)/(tr9-tr8)
  let delay_ps = 0.5*((tr8-tin8)+(tf8-tinf))*1e12
  let idd_ua   = -iavg*1e6
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "duty_pct = $&duty_pct"
  echo "delay_ps = $&delay_ps"
  echo "idd_ua = $&idd_ua"
else
  echo "buffer: a measure found no edge"
  quit 1
end
.endc

.end
