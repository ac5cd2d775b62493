* ------------------------------------------------------------------------------
* kimpad_cco.spice  --  five-stage current-starved ring CCO
* ------------------------------------------------------------------------------

.subckt kimpad_cco vdd vss ictrl ib out

* ---------------------------------------------------------------- reference
xpib   ib    ib    vdd vdd sg13_lv_pmos w=2u    l=1u    as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; diode for ib from the bias
xpsk   sink  ib    vdd vdd sg13_lv_pmos w=1u    l=1u    as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; half of ib, saves current
xnsk   sink  sink  vss vss sg13_lv_nmos w=1u    l=1u    as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; turns it into a sink bias
xnref  ictrl sink  vss vss sg13_lv_nmos w=1.2u  l=1u    as=0.41p ad=0.41p ps=3.08u pd=3.08u   ; 0.6 ib standing current on ictrl

* ---------------------------------------------------------------- control
* The gm-stage adds its signal current to the standing current in xpctl.
* The control mirrors use the shortest length, because their gate area on
* ictrl and vbn sets the control pole. Their drains sit near mid-rail, so
* the short channel costs little accuracy.
xpctl  ictrl ictrl vdd vdd sg13_lv_pmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 6u/um, density shared with the gm load
xpbn   vbn   ictrl vdd vdd sg13_lv_pmos w=2u    l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 2x copy, speeds up the vbn pole
xnbn   vbn   vbn   vss vss sg13_lv_nmos w=2u    l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; NMOS starving reference

* ---------------------------------------------------------------- ring
xs1 vdd vss vbn ictrl out  tap1 kimpad_cco_stage
xs2 vdd vss vbn ictrl tap1 tap2 kimpad_cco_stage
xs3 vdd vss vbn ictrl tap2 tap3 kimpad_cco_stage
xs4 vdd vss vbn ictrl tap3 tap4 kimpad_cco_stage
xs5 vdd vss vbn ictrl tap4 out  kimpad_cco_stage
.ends kimpad_cco

* ---------------------------------------------------------------- ring stage
.subckt kimpad_cco_stage vdd vss vbn vbp in out
xps  top  vbp vdd vdd sg13_lv_pmos w=2.45u l=0.13u as=0.83p ad=0.83p ps=5.58u pd=5.58u   ; 2.45x the diode, sets F_NOM
xpi  out  in  top vdd sg13_lv_pmos w=0.6u  l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u   ; small, the starving device limits
xni  out  in  bot vss sg13_lv_nmos w=0.3u  l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u   ; small, the starving device limits
xns  bot  vbn vss vss sg13_lv_nmos w=2.45u l=0.13u as=0.83p ad=0.83p ps=5.58u pd=5.58u   ; matches the PMOS side current
* wire-load estimate
cw   out  vss 2f
.ends kimpad_cco_stage
