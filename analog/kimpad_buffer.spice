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
xp2  mid2 mid1 vdd vdd sg13_lv_pmos w=8u   l=0.13u      as=2.72p ad=2.72p ps=16.68u pd=16.68u    $ fanout of eight from mid1
xn2  mid2 mid1 vss vss sg13_lv_nmos w=3.5u l=0.13u      as=1.19p ad=1.19p ps=7.68u  pd=7.68u     $ balanced against xp2

* ------------------------------------------------------------------ driver
* sized for 100 ps edges into 90 fF at ss, 1.08 V, 85 C behind the slowest ring
xp3  clk  mid2 vdd vdd sg13_lv_pmos w=26u  l=0.13u ng=2 as=8.84p ad=8.84p ps=52.68u pd=52.68u    $ rise under 100 ps at ss, 85 C
xn3  clk  mid2 vss vss sg13_lv_nmos w=12u  l=0.13u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u    $ fall under 100 ps at ss, 85 C

* ------------------------------------------------------------------ bias load
* The edges need no bias current, so ib only ends in a diode that gives the
* bias output its expected load.
xn4  ib   ib   vss vss sg13_lv_nmos w=2u   l=1u         as=0.68p ad=0.68p ps=4.68u  pd=4.68u     $ same diode as the gm-stage bias input

* ------------------------------------------------------------------ wire load
* estimated wire loads of the undrawn nets
c1   mid1 vss 2f
c2   mid2 vss 3f

.ends kimpad_buffer
