* a quad half written finger by finger, some fingers with drain and source exchanged

.subckt cosira_quad x_p x_n lo_p lo_n if_p if_n vss
X0 x_p lo_p if_p vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.3u pre_layout=0
X1 if_p lo_p x_p vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.3u pre_layout=0
X2 if_n lo_n x_p vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.3u pre_layout=0
X3 x_p lo_n if_n vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.3u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.3u pre_layout=0
X5 if_p lo_p x_p vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.3u pre_layout=0
Cw0 x_p vss 1.2e-15
.ends cosira_quad
