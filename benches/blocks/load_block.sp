cosira loads and cmfb with the lo running

.param vx_quiet = {vdd/2 - 0.08}
.param period = 1n
.param edge = 80p
.param crossing = 0.8

* supply and references
vdd vdd 0 {vdd}
vref_source vref_pin 0 {vdd/2}
rref vref_pin vref 1k
ibias vdd bias_tail 20u
xdiode bias_tail bias_tail 0 0 sg13_lv_nmos w=16u l=2u ng=4

* lo phases crossing at crossing*vdd
vlo_p lo_p_source 0 pulse({vdd} 0 {2*edge*crossing - edge} {edge} {edge} {period/2 - 2*edge*crossing} {period})
vlo_n lo_n_source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2 + 2*edge*crossing - 2*edge} {period})
rlo_p lo_p_source lo_p 50
rlo_n lo_n_source lo_n 50

* transconductor outputs as norton equivalents
* the 650 ohm returns to the quiescent x voltage, one switch drop below the if common mode,
* so each half sinks 0.6 mA there rather than 0.6 mA plus v(x)/650
ix_p x_p 0 0.6m
rx_p x_p x_quiet 650
cx_p x_p 0 0.3p
ix_n x_n 0 0.6m
rx_n x_n x_quiet 650
cx_n x_n 0 0.3p
vx_quiet x_quiet 0 {vx_quiet}

* if load
rif if_p if_n 1k
cif_p if_p 0 1p
cif_n if_n 0 1p

xquad x_p x_n lo_p lo_n if_p if_n 0 cosira_quad
xload if_p if_n cm ctrl vdd cosira_load
xcmfb cm vref ctrl bias_tail vdd 0 cosira_cmfb

.control
save v(vdd) v(if_p) v(if_n) v(vref) v(ctrl) v(xcmfb.tail_p) v(xcmfb.tail_n)
save @n.xload.xmp1.nsg13_lv_pmos[ids] @n.xload.xmp2.nsg13_lv_pmos[ids]
save @n.xload.xmp1.nsg13_lv_pmos[vdss] @n.xload.xmp2.nsg13_lv_pmos[vdss]
tran 5p 300n 0 5p

* last 50 whole lo periods
let if_cm_error = (v(if_p) + v(if_n))/2 - v(vref)
let margin_p = v(vdd) - v(if_p) - @n.xload.xmp1.nsg13_lv_pmos[vdss]
let margin_n = v(vdd) - v(if_n) - @n.xload.xmp2.nsg13_lv_pmos[vdss]
meas tran cm_error avg if_cm_error from=250n to=300n
meas tran load_p avg @n.xload.xmp1.nsg13_lv_pmos[ids] from=250n to=300n
meas tran load_n avg @n.xload.xmp2.nsg13_lv_pmos[ids] from=250n to=300n
meas tran margin_p_min min margin_p from=250n to=300n
meas tran margin_n_min min margin_n from=250n to=300n
meas tran tail_p_mean avg v(xcmfb.tail_p) from=250n to=300n
meas tran tail_n_mean avg v(xcmfb.tail_n) from=250n to=300n
meas tran ctrl_mean avg v(ctrl) from=250n to=300n

let cm_error_mv = 1000*abs(cm_error)
let load_ma = 1000*(load_p + load_n)/2
let sat_margin_mv = 1000*min(margin_p_min, margin_n_min)
let tail_v = min(tail_p_mean, tail_n_mean)
let ctrl_v = ctrl_mean
echo "cm_error_mv = $&cm_error_mv"
echo "load_ma = $&load_ma"
echo "sat_margin_mv = $&sat_margin_mv"
echo "tail_v = $&tail_v"
echo "ctrl_v = $&ctrl_v"
.endc

.end
