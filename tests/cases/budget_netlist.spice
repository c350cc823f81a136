* two blocks and a coil
.subckt cosira_gm in_p x_p bias_n vdd vss
xcc in_p gn cap_cmim w=49u l=49u
xrb bias_n gn vss rppd w=1u
+ l=19u b=0 $ gate feed
xmn x_p gn vss vss sg13_lv_nmos w=60u l=0.2u ng=40 mm_ok=1
xinner x_p vss cosira_gm_inner
.ends cosira_gm

.subckt cosira_gm_inner a b
xmi a a b b sg13_lv_nmos w=1u l=0.2u
.ends cosira_gm_inner

.subckt cosira_load if_p cm ctrl vdd
xmp if_p ctrl vdd vdd sg13_lv_pmos w=300u l=2u ng=60 ; long for ro
xr if_p cm vdd rsil w=0.5u l=1485u
.ends cosira_load

.subckt cosira_coil a b
rloss a mid 1
lcoil mid b 20n
.ends cosira_coil
