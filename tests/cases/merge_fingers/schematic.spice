* the schematic of the case: one 3-finger tail and a cascoded sink, each in a
* sub-cell, and two unit loads
.subckt cell vdd vss a y
xt vss a s tail
xk vss a y sink
xla y y vdd vdd sg13_lv_pmos w=2u l=0.13u
xlb y y vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends
.subckt tail vss a s
xm s a vss vss sg13_lv_nmos w=12u l=0.5u ng=3
.ends
.subckt sink vss a y
xb n a vss vss sg13_lv_nmos w=4u l=1u ng=2
xc y a n vss sg13_lv_nmos w=2u l=1u
.ends
