* ------------------------------------------------------------------------------
* kimpad_gm.spice  --  degenerated NMOS gm-stage with folded output
* ------------------------------------------------------------------------------

.subckt kimpad_gm vdd vss inp inn ictrl ib

* ---------------------------------------------------------------- tails
xnb  ib    ib  vss vss sg13_lv_nmos w=8u  l=1u    ng=1  as=2.72p  ad=2.72p  ps=16.68u pd=16.68u   ; reference diode for ib
xt1  s1    ib  vss vss sg13_lv_nmos w=96u l=1u    ng=16 as=20.52p ad=18.24p ps=114.84u pd=102.08u ; 12x ib, wide for a low vdsat
xt2  s2    ib  vss vss sg13_lv_nmos w=96u l=1u    ng=16 as=20.52p ad=18.24p ps=114.84u pd=102.08u ; 12x ib, wide for a low vdsat

* ---------------------------------------------------------------- input pair
* The pair is crossed so that ictrl sinks more current as inp rises, which
* raises the CCO frequency. Its length is short because the drain of xm2 and
* the gate load on the 500 ohm source set most of the signal delay.
xm1  d1    inn s1  vss sg13_lv_nmos w=48u l=0.25u ng=8  as=11.40p ad=9.12p  ps=63.80u pd=51.04u   ; moderate inversion, 120u each
xm2  ictrl inp s2  vss sg13_lv_nmos w=48u l=0.25u ng=8  as=11.40p ad=9.12p  ps=63.80u pd=51.04u   ; moderate inversion, 120u each
xrs  s1    s2  vss rppd w=1u l=0.5u                                                                ; about 200 ohm, carries no DC

* ---------------------------------------------------------------- mirror load
* P1 runs at the current density and length of the CCO input diode, so d1
* and ictrl sit at the same voltage at every corner and the folded output
* has no systematic offset.
xp1  d1    d1  vdd vdd sg13_lv_pmos w=19.2u l=0.13u ng=4 as=5.47p  ad=3.65p  ps=31.08u pd=20.72u   ; 20x the CCO diode
xp2  ictrl d1  vdd vdd sg13_lv_pmos w=19.2u l=0.13u ng=4 as=5.47p  ad=3.65p  ps=31.08u pd=20.72u   ; copies the inn side
.ends kimpad_gm
