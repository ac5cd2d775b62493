* a header without corner sections
.include models/sg13g2_bondpad.lib
.option method=gear
.param vdd=1.2
