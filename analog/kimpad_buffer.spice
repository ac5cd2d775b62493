* ------------------------------------------------------------------------------
* kimpad_buffer.spice  --  ring tap to rail-to-rail clock root
* ------------------------------------------------------------------------------

.subckt kimpad_buffer vdd vss in clk ib

* ------------------------------------------------------------------ input stage
* Minimum length and the smallest useful widths, because this gate loads the
* ring and sees its slow edge. Its crowbar current stays near 8u on average.
xp1  mid1 in   vdd vdd sg13_lv_pmos w=1u   l=0.13u      as=0.34p ad=0.34p ps=2.68u  pd=2.68u     $ 2:1 for a mid-rail threshold
xn1  mid1 in   vss vss sg13_lv_nmos w=0.5u l=0.13u      as=0.17p ad=0.17p ps=1.68u  pd=1.68u     $ smallest load on the ring

* ------------------------------------------------------------------ taper
xp2  mid2 mid1 vdd vdd sg13_lv_pmos w=4.5u l=0.13u      as=1.53p ad=1.53p ps=9.68u  pd=9.68u     $ fanout of four from mid1
xn2  mid2 mid1 vss vss sg13_lv_nmos w=2u   l=0.13u      as=0.68p ad=0.68p ps=4.68u  pd=4.68u     $ balanced against xp2

* ------------------------------------------------------------------ driver
* sized for 100 ps edges into 90 fF at ss, 1.08 V, -40 C
xp3  clk  mid2 vdd vdd sg13_lv_pmos w=14u  l=0.13u ng=2 as=4.76p ad=4.76p ps=28.68u pd=28.68u    $ rise under 100 ps at ss_cold
xn3  clk  mid2 vss vss sg13_lv_nmos w=6u   l=0.13u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u    $ fall under 100 ps at ss_cold

* ------------------------------------------------------------------ bias load
* The edges need no bias current, so ib only ends in a diode that gives the
* bias output its expected load.
xn4  ib   ib   vss vss sg13_lv_nmos w=2u   l=1u         as=0.68p ad=0.68p ps=4.68u  pd=4.68u     $ same diode as the gm-stage bias input

* ------------------------------------------------------------------ wire load
* estimated wire loads of the undrawn nets
c1   mid1 vss 2f
c2   mid2 vss 3f

.ends kimpad_buffer
