cosira_gm block bench: bias, dc currents and 900 MHz transconductance

vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref bias_n bias_p bias_tail vdd 0 cosira_bias

* rf source, 50 ohm a side, through the input coils
vrf rfsrc 0 dc 0 ac 1
rsp rfsrc rf_p 50
ein rfsrc_n 0 rfsrc 0 -1
rsn rfsrc_n rf_n 50
xlg_p rf_p in_p cosira_coil l=20n
xlg_n rf_n in_n cosira_coil l=20n

xgm in_p in_n x_p x_n sn_p sn_n sp_p sp_n bias_n bias_p vdd 0 cosira_gm
xlsn_p sn_p 0 cosira_coil l=4.5n
xlsn_n sn_n 0 cosira_coil l=4.5n
xlsp_p sp_p vdd cosira_coil l=9n
xlsp_n sp_n vdd cosira_coil l=9n

* node x held at its mixer value by the next stage's common mode
vx_p x_p 0 {vdd/2-0.08}
vx_n x_n 0 {vdd/2-0.08}

.control
op
let in_ma = i(l.xlsn_p.lcoil)*1e3
let ip_ma = -i(l.xlsp_p.lcoil)*1e3
let iq_ma = -i(vx_p)*1e3
let vdref = v(xbias.dref)
echo "in_ma = $&in_ma"
echo "ip_ma = $&ip_ma"
echo "iq_ma = $&iq_ma"
echo "dref_v = $&vdref"
echo "x_v = $&v(x_p)"
echo "bias_n_v = $&v(bias_n)"
echo "bias_p_v = $&v(bias_p)"
echo "bias_tail_v = $&v(bias_tail)"
ac lin 1 900e6 900e6
let vavail = 0.5
let zin = 2*v(rf_p)/(-i(vrf))
let s11 = db(mag((zin-100)/(zin+100)))
let gmeff = mag(i(vx_p)-i(vx_n))/2/vavail*1e3
echo "s11_db = $&s11"
echo "gm_eff_ms = $&gmeff"
.endc
.end
