* ------------------------------------------------------------------------------
* kimpad_bias.spice  --  weak-inversion constant-gm bias with start-up
* ------------------------------------------------------------------------------

.subckt kimpad_bias vdd vss ib_gm ib_cco ib_buf

* ------------------------------------------------------------------ core
* The PMOS pair runs in weak inversion, so the core current is close to
* Vt*ln(8)/R and rises with temperature. Fingers stay at 5u because the lv
* PMOS model loses its width scaling above about 10u per finger.
xp1  pgate pgate vdd  vdd sg13_lv_pmos w=40u  l=1u ng=8  as=13.6p  ad=13.6p  ps=80.68u  pd=80.68u   $ unit, weak inversion at 1.25u
xp2  ngate pgate psrc vdd sg13_lv_pmos w=320u l=1u ng=64 as=108.8p ad=108.8p ps=640.68u pd=640.68u  $ eight units, K = 8
xr1  vdd psrc vss rppd w=1u l=196u                                                                  $ sets 1.25u at tt, 27 C
xn1  pgate ngate vss  vss sg13_lv_nmos w=2u   l=8u       as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u    $ long, moderate inversion, low Early error
xn2  ngate ngate vss  vss sg13_lv_nmos w=2u   l=8u       as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u    $ mirror reference

* ------------------------------------------------------------------ outputs
xn3  pmir  ngate vss  vss sg13_lv_nmos w=2u   l=8u       as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u    $ feeds the PMOS output mirror
xp3  pmir  pmir  vdd  vdd sg13_lv_pmos w=1u   l=2u       as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    $ moderate inversion for matching
xp4  ib_gm  pmir vdd  vdd sg13_lv_pmos w=8u   l=2u ng=8  as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u   $ x8, holds 0.28 V drop at 1.08 V
xp5  ib_buf pmir vdd  vdd sg13_lv_pmos w=8u   l=2u ng=8  as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u   $ x8

* ------------------------------------------------------------------ CCO current
* ib_cco is the Vgs of xn7 over xr2 rather than PTAT. xn7 sits in weak
* inversion on a PTAT 1.25u, so the current rises at ss and cold, where the
* ring is slow for a given current. The loop xn7, xn8, xp8, xp9 holds vx at
* that Vgs. Its dominant pole is vy, which carries the output gates. xr3
* moves the right-half-plane zero of the Miller capacitor xc1 into the left
* half-plane, where it adds phase at crossover.
* vbrk is the loop's break point for the stability bench, a plain wire here.
xp7  vy    pmir vdd  vdd sg13_lv_pmos w=1u   l=2u       as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    $ PTAT 1.25u into xn7
xn7  vy    vx   vss  vss sg13_lv_nmos w=12u  l=1u       as=4.08p  ad=4.08p  ps=24.68u  pd=24.68u   $ weak inversion, Vgs near 0.17 V at tt
xr2  vx    vss  vss  rppd w=1u l=500u                                                                 $ 1.25u at tt, 27 C
xn8  vz    vyg  vss  vss sg13_lv_nmos w=2u   l=8u       as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u    $ loop unit, same as the output fingers
vbrk vyg   vy   0                                                                                    $ loop break, 0 V probe
xp8  vz    vz   vdd  vdd sg13_lv_pmos w=1u   l=2u       as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    $ mirror diode
xp9  vx    vz   vdd  vdd sg13_lv_pmos w=1u   l=2u       as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    $ returns the loop current into xr2
xc1  vx    vc   cap_cmim w=30u l=30u                                                                  $ about 1.3p across xn7
xr3  vc    vy   vss  rppd w=1u l=100u                                                                 $ nulling, zero into the LHP
xn9  ib_cco vy  vss  vss sg13_lv_nmos w=22u  l=8u ng=11 as=7.48p  ad=7.48p  ps=44.68u  pd=44.68u   $ x11, centres F_NOM in 250 to 590 MHz on the extracted core; long for output resistance

* ------------------------------------------------------------------ start-up
* sense is held high by a 40u-long PMOS while ngate is low, which turns xn6
* on and pulls pgate down. Once the core runs, xn5 outvotes the pull-up by
* about ten to one and xn6 is off. Only the pull-up current stays.
xp6  sense vss   vdd  vdd sg13_lv_pmos w=0.15u l=40u     as=0.051p ad=0.051p ps=0.98u   pd=0.98u    $ weak pull-up, below 0.1u
xn5  sense ngate vss  vss sg13_lv_nmos w=2u   l=8u       as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u    $ copy of xn2, sinks up to 1.25u
xn6  pgate sense vss  vss sg13_lv_nmos w=0.5u l=2u       as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u    $ injector, long to keep leakage low

* ------------------------------------------------------------------ wire load
* estimated wire loads of the undrawn nets
c1   pgate vss 5f
c2   ngate vss 5f
c3   pmir  vss 5f
c4   sense vss 2f
c5   vx    vss 3f
c6   vy    vss 3f
c7   vz    vss 3f
c8   vc    vss 3f

.ends kimpad_bias
