kimpad tuning, core with a 5 mV peak tone at 1.17 MHz
* ------------------------------------------------------------------------------
* tuning.sp  --  CCO frequency against the IF input
* ------------------------------------------------------------------------------

.include analog/kimpad_core.spice

.param fif = 1.17meg
.param vpk = 5m
.param vcm = 0.6

* ---------------------------------------------------------------- supplies
vdd    vdd    0 {vdd}
vload  vddl   0 {vdd}
vbias  vddb   0 {vdd}

* ---------------------------------------------------------------- bias stand-in
* The reference current is ideal and PTAT until the bias block is ready. It
* only feeds the diode xbn0, and both bias currents reach the core through
* transistor mirrors.
bref   vddb   nref   i = 10u*(temper+273.15)/300.15
xbn0   nref   nref   0    0    sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xbn1   ib_cco nref   0    0    sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xbn2   pref   nref   0    0    sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xbp0   pref   pref   vddb vddb sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xbp1   ib_gm  pref   vddb vddb sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ---------------------------------------------------------------- IF source
vsp    srcp   0 sin({vcm} {vpk/2} {fif} 0 0 0)
vsn    srcn   0 sin({vcm} {vpk/2} {fif} 0 0 180)
rsp    srcp   inp 500
rsn    srcn   inn 500

* ---------------------------------------------------------------- core and load
xcore  vdd 0 inp inn cco_out ib_gm ib_cco kimpad_core

* first stage of the buffer
xlp    lout   cco_out vddl vddl sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xln    lout   cco_out 0    0    sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* wire-load estimate
cl     lout   0 2f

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
