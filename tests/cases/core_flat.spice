* core, flat as an extraction writes it
.subckt core in out bias vdd vss
Cw0 in out 2e-15
Cw1 out vss 3.5e-15
Cw2 xpair_mid vss 1e-15
X0 in bias xpair_mid vss sg13_lv_nmos w=1e-06 l=0.2u ng=1
X1 xpair_mid bias in vss sg13_lv_nmos w=1e-06 l=0.2u ng=1
X2 out bias xpair_mid vss sg13_lv_nmos w=2e-06 l=0.2u ng=2
X3 in xpair_mid vss rppd l=10u w=1u b=0
X4 out bias vdd vdd sg13_lv_pmos w=4e-06 l=0.2u ng=2
X5 out bias cap_cmim l=10u w=10u
X6 out bend vdd rsil l=50u w=0.5u
X7 bend bias vdd rsil l=50u w=0.5u
X8 vdd vdd vdd vdd sg13_lv_pmos w=2e-06 l=0.2u ng=1
.ends core
