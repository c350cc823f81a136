cosira_gm operating point: quad current per half with node x held

vdd vdd 0 {vdd}

* nmos gate reference as in cosira_bias, its drain shifted down to node x
ibn vdd bias_n 50u
xrshift bias_n dref 0 rppd w=1u l=11u b=0
xmref dref bias_n 0 0 sg13_lv_nmos w=1.5u l=0.2u ng=1

* pmos gate reference, 150 uA out of a diode
xmpref bias_p bias_p vdd vdd sg13_lv_pmos w=8u l=0.2u ng=4
ibp bias_p 0 150u

* inputs returned through the 50 ohm source
rin_p in_p 0 50
rin_n in_n 0 50

xdut in_p in_n x_p x_n sn_p sn_n sp_p sp_n bias_n bias_p vdd 0 cosira_gm

* source coils, q of 10 at 900 MHz, each returned through a current probe
lsn_p sn_p snl_p 4.5n
rsn_p snl_p snr_p 2.545
vsn_p snr_p 0 0
lsn_n sn_n snl_n 4.5n
rsn_n snl_n snr_n 2.545
vsn_n snr_n 0 0
lsp_p sp_p spl_p 9n
rsp_p spl_p spr_p 5.089
vsp_p vdd spr_p 0
lsp_n sp_n spl_n 9n
rsp_n spl_n spr_n 5.089
vsp_n vdd spr_n 0

* node x held at its mixer value
vx_p x_p 0 {vdd/2-0.08}
vx_n x_n 0 {vdd/2-0.08}

.control
op
let in_ma = i(vsn_p)*1e3
let ip_ma = i(vsp_p)*1e3
let quad_p = -i(vx_p)*1e3
let quad_n = -i(vx_n)*1e3
let quad = quad_p
if quad_n < quad_p
  let quad = quad_n
end
echo "nmos_current_ma = $&in_ma"
echo "pmos_current_ma = $&ip_ma"
echo "quad_current_p_ma = $&quad_p"
echo "quad_current_n_ma = $&quad_n"
echo "quad_current_ma = $&quad"
echo "bias_n_v = $&v(bias_n)"
echo "bias_p_v = $&v(bias_p)"
.endc
.end
