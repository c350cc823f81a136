.subckt cosira_quad x_p x_n lo_p lo_n if_p if_n vss

* 40/0.3 passes 0.6 mA at vds 0.06 V with x at 0.42 V, ss, 1.08 V, -20 C
* l = 0.3 lowers vth and lifts node x; gates near 0.2 pF each
xm1 if_p lo_p x_p vss sg13_lv_nmos w=40u l=0.3u ng=8
xm2 if_n lo_n x_p vss sg13_lv_nmos w=40u l=0.3u ng=8
xm3 if_n lo_p x_n vss sg13_lv_nmos w=40u l=0.3u ng=8
xm4 if_p lo_n x_n vss sg13_lv_nmos w=40u l=0.3u ng=8

.ends cosira_quad
