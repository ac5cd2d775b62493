* the schematic of the case: one 3-finger tail inside a sub-cell, two unit loads
.subckt cell vdd vss a y
xt vss a s tail
xla y y vdd vdd sg13_lv_pmos w=2u l=0.13u
xlb y y vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends
.subckt tail vss a s
xm s a vss vss sg13_lv_nmos w=12u l=0.5u ng=3
.ends
