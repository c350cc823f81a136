* quad and load for the device finder

.subckt quad_probe x_p x_n lo_p lo_n sn_p sn_n vss
xm1 x_p lo_p sn_p vss sg13_lv_nmos w=8u l=0.13u ng=4
xm2 x_n lo_n sn_p vss sg13_lv_nmos w=8u l=0.13u ng=4 ; same drain net as xm4
XM3 x_p lo_n
* pins continue below
+ sn_n vss SG13_LV_NMOS w=8u
+ l=0.13u ng=4
xm4 x_n lo_p sn_n vss sg13_lv_nmos w = 8u l = 0.13u ng=4 $ spaced parameters
xr1 x_p x_n vss rppd w=1u l={2 * lr}
.ends quad_probe

.subckt load_probe x_p x_n vdd
xm1 x_p x_n vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xm2 x_n x_p vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
.ends

xquad x_p x_n lo_p lo_n sn_p sn_n 0 quad_probe
xload x_p x_n vdd load_probe
.end
