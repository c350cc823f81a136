.subckt pair a b bias vss
xm1 a bias mid vss sg13_lv_nmos w=2u l=0.2u ng=2
xm2 mid bias b vss sg13_lv_nmos w=2u l=0.2u ng=2
xr1 a mid vss rppd w=1u l=10u b=0
.ends pair

.subckt leg a bias vdd
xp1 a bias vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2
xc1 a bias cap_cmim w=10u l=10u
xs1 a bias vdd rsil w=0.5u l=100u
.ends leg

.subckt core in out bias vdd vss
xpair in out bias vss pair
xleg out bias vdd leg
.ends core
