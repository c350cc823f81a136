cosira_quad operating point: drop across the switches that are on at 0.6 mA

vdd vdd 0 {vdd}

* lo held in one state through the buffer's output resistance
rlo_p vdd lo_p 50
vlo_n lo_src_n 0 0
rlo_n lo_src_n lo_n 50

vif_p if_p 0 {vdd/2}
vif_n if_n 0 {vdd/2}

xdut x_p x_n lo_p lo_n if_p if_n 0 cosira_quad

* quad current of each half, with node x's capacitance
ix_p x_p 0 0.6m
ix_n x_n 0 0.6m
cx_p x_p 0 0.3p
cx_n x_n 0 0.3p

.control
op
let drop_p = (v(if_p) - v(x_p))*1e3
let drop_n = (v(if_n) - v(x_n))*1e3
let drop = drop_p
if drop_n > drop_p
  let drop = drop_n
end
echo "switch_drop_mv = $&drop"
echo "x_p_v = $&v(x_p)"
echo "x_n_v = $&v(x_n)"
.endc
.end
