* ------------------------------------------------------------------------------
* kimpad_gm.spice  --  degenerated NMOS gm-stage with folded output
* ------------------------------------------------------------------------------

.subckt kimpad_gm vdd vss inp inn ictrl ib

* ---------------------------------------------------------------- tails
xnb  ib    ib  vss vss sg13_lv_nmos w=8u   l=1u   ng=1  as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u   ; reference diode for ib
xt1  s1    ib  vss vss sg13_lv_nmos w=48u  l=1u   ng=8  as=10.92p ad=9.12p  ps=63.64u  pd=51.04u   ; 6x ib, wide for a low vdsat
xt2  s2    ib  vss vss sg13_lv_nmos w=48u  l=1u   ng=8  as=10.92p ad=9.12p  ps=63.64u  pd=51.04u   ; 6x ib, wide for a low vdsat

* ---------------------------------------------------------------- input pair
* The pair is crossed so that ictrl sinks more current as inp rises, which
* raises the CCO frequency.
xm1  d1    inn s1  vss sg13_lv_nmos w=60u  l=0.5u ng=10 as=13.20p ad=11.40p ps=76.40u  pd=63.80u   ; near weak inversion for gm
xm2  ictrl inp s2  vss sg13_lv_nmos w=60u  l=0.5u ng=10 as=13.20p ad=11.40p ps=76.40u  pd=63.80u   ; near weak inversion for gm
xrs  s1    s2  vss rppd w=1u l=0.5u                                                                  ; about 200 ohm, carries no DC

* ---------------------------------------------------------------- mirror load
* P1 runs at the current density of the CCO input diode, so d1 and ictrl sit
* at the same voltage at every corner and the folded output has no DC offset.
xp1  d1    d1  vdd vdd sg13_lv_pmos w=15u  l=0.3u ng=2  as=5.10p  ad=2.85p  ps=31.36u  pd=15.76u   ; 7x the CCO diode
xp2  ictrl d1  vdd vdd sg13_lv_pmos w=15u  l=0.3u ng=2  as=5.10p  ad=2.85p  ps=31.36u  pd=15.76u   ; copies the inn side
.ends kimpad_gm
