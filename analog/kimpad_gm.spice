* ------------------------------------------------------------------------------
* kimpad_gm.spice  --  degenerated NMOS gm-stage with folded output
* ------------------------------------------------------------------------------

.subckt kimpad_gm vdd vss inp inn ictrl ib

* ---------------------------------------------------------------- tails
xnb   ib    ib    vss vss sg13_lv_nmos w=4u  l=1u   ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xt1   s1    ib    vss vss sg13_lv_nmos w=48u l=1u   ng=8 as=10.92p ad=9.12p  ps=66.64u pd=50.56u
xt2   s2    ib    vss vss sg13_lv_nmos w=48u l=1u   ng=8 as=10.92p ad=9.12p  ps=66.64u pd=50.56u

* ---------------------------------------------------------------- input pair
* The pair is crossed so that the output sinks more current from ictrl as
* inp rises, which raises the CCO frequency.
xm1   d1    inn   s1  vss sg13_lv_nmos w=60u l=0.5u ng=8 as=13.65p ad=11.40p ps=78.64u pd=63.04u
xm2   ictrl inp   s2  vss sg13_lv_nmos w=60u l=0.5u ng=8 as=13.65p ad=11.40p ps=78.64u pd=63.04u
xrs   s1    s2    vss rppd w=1u l=2.8u

* ---------------------------------------------------------------- mirror load
xp1   d1    d1    vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 as=7.20p  ad=5.70p  ps=42.88u pd=32.28u
xp2   ictrl d1    vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 as=7.20p  ad=5.70p  ps=42.88u pd=32.28u
.ends kimpad_gm
