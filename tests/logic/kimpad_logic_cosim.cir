kimpad logic d_cosim smoke test
* ---------------------------------------------------------------------------
* kimpad_logic_cosim.cir   d_cosim smoke test of the logic library
* ---------------------------------------------------------------------------

* The library path is relative to the project root, where ngspice runs.

.param tref = {1 / 37.44e6}

* ===========================================================================
* Clocks and controls
* ===========================================================================

vcco   clk_cco 0 pulse(0 1.2 0     10p 10p 1.24n          2.5n)
vref   clk_ref 0 pulse(0 1.2 1n    10p 10p {tref/2 - 10p} {tref})
vrst   rst_n   0 pwl(0 0 100n 0 100.01n 1.2)
vstart start   0 pwl(0 0 310n 0 310.01n 1.2 400n 1.2 400.01n 0)

* ===========================================================================
* Logic
* ===========================================================================

.model bridge_in  adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model bridge_out dac_bridge(out_low=0 out_high=1.2 t_rise=10p t_fall=10p)
.model logic      d_cosim simulation="build/logic/kimpad_logic.so"

ain [clk_cco clk_ref rst_n start] [clk_cco_d clk_ref_d rst_n_d start_d] bridge_in

* pins_status comes ahead of pins_out in the output list.
alogic [clk_cco_d clk_ref_d rst_n_d start_d]
+ [g1 g0 over_d busy_d miss_d
+  p16 p15 p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0
+  c2 c1 c0 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 done_d] logic

aout [g1 g0 over_d busy_d miss_d
+     p16 p15 p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0
+     c2 c1 c0 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 done_d]
+    [quarter1 quarter0 over busy miss
+     q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+     code2 code1 code0 fn10 fn9 fn8 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0 done] bridge_out

.control
set num_threads=1
save quarter1 quarter0 done over busy miss code2 code1 code0 q16 q15 q14 q13 q12 q11 q10 q9 q8
+ q7 q6 q5 q4 q3 q2 q1 q0 fn10 fn9 fn8 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0
tran 0.5n 17.5u
meas tran done_at when v(done)=0.6 rise=1
let last = length(time) - 1
let word = 0
let weight = 65536
foreach bit q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
  let word = word + weight * (v($bit)[last] gt 0.6)
  let weight = weight / 2
end
let fnom = 0
let weight = 1024
foreach bit fn10 fn9 fn8 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0
  let fnom = fnom + weight * (v($bit)[last] gt 0.6)
  let weight = weight / 2
end
let code = 4 * (v(code2)[last] gt 0.6) + 2 * (v(code1)[last] gt 0.6) + (v(code0)[last] gt 0.6)
let final_done = v(done)[last] gt 0.6
let final_over = v(over)[last] gt 0.6
let final_busy = v(busy)[last] gt 0.6
let final_miss = v(miss)[last] gt 0.6
let after = time ge done_at + 1e-9
let moved = 0
foreach bit q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
  let moved = moved + vecmax(abs(v($bit) - v($bit)[last]) * after)
end
let before = last - 1
let later1 = v(quarter1)[1,$&last]
let early1 = v(quarter1)[0,$&before]
let later0 = v(quarter0)[1,$&last]
let early0 = v(quarter0)[0,$&before]
let steps = (abs(later1 - early1) gt 0.6) + (abs(later0 - early0) gt 0.6)
let boundaries = mean(steps) * length(steps)
print done_at final_done final_over final_busy final_miss word code fnom moved boundaries
quit
.endc

.end
