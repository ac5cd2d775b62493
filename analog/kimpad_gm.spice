* ------------------------------------------------------------------------------
* kimpad_gm.spice  --  degenerated NMOS gm-stage with folded output
* ------------------------------------------------------------------------------

.subckt kimpad_gm vdd vss inp inn ictrl ib

* ---------------------------------------------------------------- tails
* The tails run near weak inversion for a low vdsat, because the source of the
* pair sits lowest at ss_cold with a 0.55 V common mode.
xnb   ib    ib    vss  vss  sg13_lv_nmos w=24u l=0.5u  ng=6   as=5.76p ad=4.56p ps=34.88u pd=26.28u         ; reference for ib, 4u fingers
xt1   s1    ib    vss  vss  sg13_lv_nmos w=240u l=0.5u  ng=60  as=46.80p ad=45.60p ps=271.40u pd=262.80u     ; 10x ib, same fingers
xt2   s2    ib    vss  vss  sg13_lv_nmos w=240u l=0.5u  ng=60  as=46.80p ad=45.60p ps=271.40u pd=262.80u     ; 10x ib, same fingers

* ---------------------------------------------------------------- input pair
* The pair is crossed so that ictrl sinks more current as inp rises, which
* raises the CCO frequency. Its width is held down because its drain
* capacitance loads ictrl, and its length because the channel charge adds
* delay in series with the 500 ohm source.
xm1   d1    inn   s1   vss  sg13_lv_nmos w=64u l=0.35u ng=16  as=13.36p ad=12.16p ps=78.68u pd=70.08u       ; moderate inversion, 100u each
xm2   ictrl inp   s2   vss  sg13_lv_nmos w=64u l=0.35u ng=16  as=13.36p ad=12.16p ps=78.68u pd=70.08u       ; moderate inversion, 100u each
xrs   s1    s2    vss  rppd w=1.3u l=0.5u                                                               ; about 155 ohm, carries no DC

* ---------------------------------------------------------------- mirror load
* The load runs at the current density and length of the CCO input diode, so
* d1 and ictrl track over the corners. Each side is drawn as eight unit
* devices, because the kit draws its length offset per instance and eight
* draws average it.
xp1a  d1    d1    vdd  vdd  sg13_lv_pmos w=2.4u l=0.13u        as=0.82p ad=0.82p ps=5.48u pd=5.48u           ; diode, 8 units of 2.4u
xp1b  d1    d1    vdd  vdd  sg13_lv_pmos w=2.4u l=0.13u        as=0.82p ad=0.82p ps=5.48u pd=5.48u
xp1c  d1    d1    vdd  vdd  sg13_lv_pmos w=2.4u l=0.13u        as=0.82p ad=0.82p ps=5.48u pd=5.48u
xp1d  d1    d1    vdd  vdd  sg13_lv_pmos w=2.4u l=0.13u        as=0.82p ad=0.82p ps=5.48u pd=5.48u
xp1e  d1    d1    vdd  vdd  sg13_lv_pmos w=2.4u l=0.13u        as=0.82p ad=0.82p ps=5.48u pd=5.48u
xp1f  d1    d1    vdd  vdd  sg13_lv_pmos w=2.4u l=0.13u        as=0.82p ad=0.82p ps=5.48u pd=5.48u
xp1g  d1    d1    vdd  vdd  sg13_lv_pmos w=2.4u l=0.13u        as=0.82p ad=0.82p ps=5.48u pd=5.48u
xp1h  d1    d1    vdd  vdd  sg13_lv_pmos w=2.4u l=0.13u        as=0.82p ad=0.82p ps=5.48u pd=5.48u
xp2a  ictrl d1    vdd  vdd  sg13_lv_pmos w=2.4u l=0.13u        as=0.82p ad=0.82p ps=5.48u pd=5.48u           ; copy, 8 units of 2.4u
xp2b  ictrl d1    vdd  vdd  sg13_lv_pmos w=2.4u l=0.13u        as=0.82p ad=0.82p ps=5.48u pd=5.48u
xp2c  ictrl d1    vdd  vdd  sg13_lv_pmos w=2.4u l=0.13u        as=0.82p ad=0.82p ps=5.48u pd=5.48u
xp2d  ictrl d1    vdd  vdd  sg13_lv_pmos w=2.4u l=0.13u        as=0.82p ad=0.82p ps=5.48u pd=5.48u
xp2e  ictrl d1    vdd  vdd  sg13_lv_pmos w=2.4u l=0.13u        as=0.82p ad=0.82p ps=5.48u pd=5.48u
xp2f  ictrl d1    vdd  vdd  sg13_lv_pmos w=2.4u l=0.13u        as=0.82p ad=0.82p ps=5.48u pd=5.48u
xp2g  ictrl d1    vdd  vdd  sg13_lv_pmos w=2.4u l=0.13u        as=0.82p ad=0.82p ps=5.48u pd=5.48u
xp2h  ictrl d1    vdd  vdd  sg13_lv_pmos w=2.4u l=0.13u        as=0.82p ad=0.82p ps=5.48u pd=5.48u

* ---------------------------------------------------------------- wire load
* Each net's total capacitance in the C-only extraction of the drawn core,
* rounded, so that a schematic run lands where the layout does.
cw1   d1    vss   36f
cw2   s1    vss   62f
cw3   s2    vss   59f
cw4   ib    vss   75f
cw5   inp   vss   9.6f
cw6   inn   vss   9.2f
.ends kimpad_gm
