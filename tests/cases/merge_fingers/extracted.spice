* three-finger tail (one drawn source-first), cascoded sink with its inner net
* xk_n, two unit loads, a shorted dummy
.subckt cell vdd vss a y
X0 s a vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=0.5u
X1 vss a s vss sg13_lv_nmos ad=2p pd=6u as=1p ps=4u w=4u l=0.5u
X2 s a vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=0.5u
X3 y y vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u
X4 y y vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u
X5 vss vss vss vss sg13_lv_nmos ad=9p pd=9u as=9p ps=9u w=4u l=0.5u
X6 xk_n a vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.7p ps=3.5u w=2u l=1u
X7 vss a xk_n vss sg13_lv_nmos ad=0.7p pd=3.5u as=0.5p ps=3u w=2u l=1u
X8 y a xk_n vss sg13_lv_nmos ad=0.6p pd=3.2u as=0.6p ps=3.2u w=2u l=1u
C0 y vss 1f
C1 xk_n vss 2f
.ends
