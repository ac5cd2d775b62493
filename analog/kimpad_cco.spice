* ------------------------------------------------------------------------------
* kimpad_cco.spice  --  five-stage current-starved ring CCO
* ------------------------------------------------------------------------------

.subckt kimpad_cco vdd vss ictrl ib out

* ---------------------------------------------------------------- reference
xpib   ib    ib    vdd vdd sg13_lv_pmos w=2u   l=1u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpsk   sink  ib    vdd vdd sg13_lv_pmos w=1u   l=1u   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnsk   sink  sink  vss vss sg13_lv_nmos w=1u   l=1u   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnref  ictrl sink  vss vss sg13_lv_nmos w=2u   l=1u   as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------- control
xpctl  ictrl ictrl vdd vdd sg13_lv_pmos w=2u   l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpbn   vbn   ictrl vdd vdd sg13_lv_pmos w=2u   l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnbn   vbn   vbn   vss vss sg13_lv_nmos w=1u   l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------- ring
xs1 vdd vss vbn ictrl out  tap1 kimpad_cco_stage
xs2 vdd vss vbn ictrl tap1 tap2 kimpad_cco_stage
xs3 vdd vss vbn ictrl tap2 tap3 kimpad_cco_stage
xs4 vdd vss vbn ictrl tap3 tap4 kimpad_cco_stage
xs5 vdd vss vbn ictrl tap4 out  kimpad_cco_stage

* ---------------------------------------------------------------- tap loads
xd1 vdd vss tap1 kimpad_cco_load
xd2 vdd vss tap2 kimpad_cco_load
xd3 vdd vss tap3 kimpad_cco_load
xd4 vdd vss tap4 kimpad_cco_load
.ends kimpad_cco

* ---------------------------------------------------------------- ring stage
.subckt kimpad_cco_stage vdd vss vbn vbp in out
xps  top  vbp vdd vdd sg13_lv_pmos w=3.3u l=0.3u  as=1.12p ad=1.12p ps=7.28u pd=7.28u
xpi  out  in  top vdd sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xni  out  in  bot vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xns  bot  vbn vss vss sg13_lv_nmos w=1.65u l=0.3u as=0.56p ad=0.56p ps=3.98u pd=3.98u
* wire-load estimate
cw   out  vss 2f
.ends kimpad_cco_stage

* ---------------------------------------------------------------- tap load
* Gate load equal to the buffer input, wired as MOS capacitors so the slow
* ring edges draw no crowbar current
.subckt kimpad_cco_load vdd vss in
xp vdd in vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn vss in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends kimpad_cco_load
