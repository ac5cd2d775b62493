* ------------------------------------------------------------------------------
* kimpad_cco.spice  --  five-stage current-starved ring CCO
* ------------------------------------------------------------------------------

.subckt kimpad_cco vdd vss ictrl ib out

* ---------------------------------------------------------------- reference
xpib   ib    ib    vdd vdd sg13_lv_pmos w=2u   l=1u   as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; diode for ib from the bias
xpsk   sink  ib    vdd vdd sg13_lv_pmos w=1u   l=1u   as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; half of ib, saves current
xnsk   sink  sink  vss vss sg13_lv_nmos w=1u   l=1u   as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; turns it into a sink bias
xnref  ictrl sink  vss vss sg13_lv_nmos w=1.2u l=1u   as=0.41p ad=0.41p ps=3.08u pd=3.08u   ; 0.7 ib standing current on ictrl

* ---------------------------------------------------------------- control
* The gm-stage adds its signal current to the standing current in this diode.
xpctl  ictrl ictrl vdd vdd sg13_lv_pmos w=2.1u l=0.3u as=0.71p ad=0.71p ps=4.88u pd=4.88u   ; density matched to the gm-stage load
xpbn   vbn   ictrl vdd vdd sg13_lv_pmos w=2.1u l=0.3u as=0.71p ad=0.71p ps=4.88u pd=4.88u   ; 1:1 copy for the NMOS side
xnbn   vbn   vbn   vss vss sg13_lv_nmos w=1.4u l=0.3u as=0.48p ad=0.48p ps=3.48u pd=3.48u   ; NMOS starving reference

* ---------------------------------------------------------------- ring
xs1 vdd vss vbn ictrl out  tap1 kimpad_cco_stage
xs2 vdd vss vbn ictrl tap1 tap2 kimpad_cco_stage
xs3 vdd vss vbn ictrl tap2 tap3 kimpad_cco_stage
xs4 vdd vss vbn ictrl tap3 tap4 kimpad_cco_stage
xs5 vdd vss vbn ictrl tap4 out  kimpad_cco_stage
.ends kimpad_cco

* ---------------------------------------------------------------- ring stage
.subckt kimpad_cco_stage vdd vss vbn vbp in out
xps  top  vbp vdd vdd sg13_lv_pmos w=3.6u  l=0.3u  as=1.22p ad=1.22p ps=7.88u pd=7.88u   ; 1.7x the diode, sets F_NOM
xpi  out  in  top vdd sg13_lv_pmos w=0.6u  l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u   ; small, the starving device limits
xni  out  in  bot vss sg13_lv_nmos w=0.3u  l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u   ; small, the starving device limits
xns  bot  vbn vss vss sg13_lv_nmos w=2.35u l=0.3u  as=0.80p ad=0.80p ps=5.38u pd=5.38u   ; 1.7x the diode, sets F_NOM
* wire-load estimate
cw   out  vss 2f
.ends kimpad_cco_stage
