* three-finger tail (one drawn source-first), two unit loads, a shorted dummy
.subckt cell vdd vss a y
X0 s a vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=0.5u
X1 vss a s vss sg13_lv_nmos ad=2p pd=6u as=1p ps=4u w=4u l=0.5u
X2 s a vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=0.5u
X3 y y vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u
X4 y y vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u
X5 vss vss vss vss sg13_lv_nmos ad=9p pd=9u as=9p ps=9u w=4u l=0.5u
C0 y vss 1f
.ends
