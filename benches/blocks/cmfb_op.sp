cosira_cmfb operating point: common-mode error at which the loads carry 0.6 mA

vdd vdd 0 {vdd}

* tail reference as cosira_bias draws it
ibias vdd bias_tail 40u
xdiode bias_tail bias_tail 0 0 sg13_lv_nmos w=16u l=2u ng=4

vref vref 0 {vdd/2}
vcm cm 0 {vdd/2}

xdut cm vref ctrl bias_tail vdd 0 cosira_cmfb

* ctrl load
* the two 300u/2u load gates come to about 10 pF near 0.6 mA (5 pF each from .ac at typical)
cctrl ctrl 0 10p
* one 5u/2u finger of the 60 in a load, drain at the output common mode, carries 10 uA when the load carries 0.6 mA
xfinger finger ctrl vdd vdd sg13_lv_pmos w=5u l=2u ng=1
vfinger finger 0 {vdd/2}

.control
op
let half = v(vdd)/2
let start = half - 0.1
let stop = half + 0.1
dc vcm $&start $&stop 0.2m
let half = v(vdd)[0]/2
let load_ma = i(vfinger)*60e3
meas dc cm_needed when load_ma=0.6
let static_error_mv = abs(cm_needed - half)*1e3
let below = half - 2m
let above = half + 2m
meas dc ctrl_below find v(ctrl) at=$&below
meas dc ctrl_above find v(ctrl) at=$&above
meas dc ctrl_balance_v find v(ctrl) at=$&half
meas dc load_balance_ma find load_ma at=$&half
let gain = (ctrl_above - ctrl_below)/4m
echo "static_error_mv = $&static_error_mv"
echo "gain_cm_ctrl = $&gain"
echo "ctrl_balance_v = $&ctrl_balance_v"
echo "load_balance_ma = $&load_balance_ma"
.endc
.end
