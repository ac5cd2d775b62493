* ------------------------------------------------------------------------------
* kimpad_cco.spice  --  five-stage current-starved ring CCO
* ------------------------------------------------------------------------------

.subckt kimpad_cco vdd vss ictrl ib out

* ---------------------------------------------------------------- reference
* The sink chain sets the standing current of the CCO diode, so it lands on
* F_NOM unamplified. Its devices are twice the length of a plain mirror for
* matching; their gates sit on DC nets.
xpib   ib    ib    vdd vdd sg13_lv_pmos w=8u    l=2u    ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u   ; diode for ib, two 4u fingers: a low Vsg leaves the bias output 50 mV at ss, cold
xpsk   sink  ib    vdd vdd sg13_lv_pmos w=4u    l=2u    as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; half of ib, saves current
xnsk   sink  sink  vss vss sg13_lv_nmos w=2u    l=2u    as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; turns it into a sink bias
xnref  ictrl sink  vss vss sg13_lv_nmos w=2.4u  l=2u    as=0.82p ad=0.82p ps=5.48u pd=5.48u   ; 0.6 ib standing current on ictrl

* ---------------------------------------------------------------- control
* The gm-stage adds its signal current to the standing current in xpctl.
* The control mirrors use the shortest length, because their gate area on
* ictrl and vbn sets the control pole. The NMOS reference is drawn as two
* units at twice the diode current, which halves its share of F_NOM spread.
xpctl  ictrl ictrl vdd vdd sg13_lv_pmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 6u/um, density shared with the gm load
xpbna  vbn   ictrl vdd vdd sg13_lv_pmos w=2u    l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 2x copy, speeds up the vbn pole
xpbnb  vbn   ictrl vdd vdd sg13_lv_pmos w=2u    l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 2x copy
xnbna  vbn   vbn   vss vss sg13_lv_nmos w=2u    l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; NMOS starving reference
xnbnb  vbn   vbn   vss vss sg13_lv_nmos w=2u    l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; NMOS starving reference

* ---------------------------------------------------------------- ring
xs1 vdd vss vbn ictrl out  tap1 kimpad_cco_stage
xs2 vdd vss vbn ictrl tap1 tap2 kimpad_cco_stage
xs3 vdd vss vbn ictrl tap2 tap3 kimpad_cco_stage
xs4 vdd vss vbn ictrl tap3 tap4 kimpad_cco_stage
xs5 vdd vss vbn ictrl tap4 out  kimpad_cco_stage

* ---------------------------------------------------------------- wire load
* Each net's total capacitance in the C-only extraction of the drawn core,
* rounded. ictrl carries the gm-stage's side of the net too.
cw1    ictrl vss 29f
cw2    vbn   vss 8.2f
cw3    sink  vss 10f
cw4    ib    vss 6.9f
.ends kimpad_cco

* ---------------------------------------------------------------- ring stage
.subckt kimpad_cco_stage vdd vss vbn vbp in out
xps  top  vbp vdd vdd sg13_lv_pmos w=2.4u  l=0.13u as=0.82p ad=0.82p ps=5.48u pd=5.48u   ; 2.4x the diode, sets F_NOM
xpi  out  in  top vdd sg13_lv_pmos w=0.6u  l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u   ; small, the starving device limits
xni  out  in  bot vss sg13_lv_nmos w=0.3u  l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u   ; small, the starving device limits
xns  bot  vbn vss vss sg13_lv_nmos w=2.4u  l=0.13u as=0.82p ad=0.82p ps=5.48u pd=5.48u   ; matches the PMOS side current

* wire load
* Tops and bottoms are their extracted totals. The taps extract at 3.0 to
* 3.2 fF, but the kit's pre-layout device model already adds about 0.6 fF at
* each tap, which the extraction (pre_layout=0) leaves to the wiring, and the
* coupling between neighbouring taps counts twice. 2.8 fF puts the schematic's
* F_NOM within 1% of the extraction's at tt.
cw1  out  vss 2.8f
cw2  top  vss 1.7f
cw3  bot  vss 1.3f
.ends kimpad_cco_stage
