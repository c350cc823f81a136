cosira lo buffer driving the quad gates

* supplies
vdd vdd 0 {vdd}
vbuf vdd vdd_buf 0

* lo source, 0 dbm available into 100 ohm differential
vlo_p source_p 0 sin(0 0.447 1g)
vlo_n source_n 0 sin(0 -0.447 1g)
rlo_p source_p lo_in_p 50
rlo_n source_n lo_in_n 50

xbuf lo_in_p lo_in_n lo_p lo_n vdd_buf 0 cosira_lobuf

* quad, with the transconductor drains at x and the 1 pf if load
xquad x_p x_n lo_p lo_n if_p if_n 0 cosira_quad
vx x_hold 0 0.45
rx_p x_hold x_p 600
rx_n x_hold x_n 600
cx_p x_p 0 0.3p
cx_n x_n 0 0.3p
vif if_hold 0 0.55
rif_p if_hold if_p 500
rif_n if_hold if_n 500
cif_p if_p 0 1p
cif_n if_n 0 1p

* The outputs alone leave the latch metastable with both phases high, so the
* latch nodes are set as well.
.nodeset v(lo_p)={vdd} v(lo_n)=0 v(xbuf.latch_p)={vdd} v(xbuf.latch_n)=0

.control

* static state
op
let op_lo_p_v = v(lo_p)
let op_lo_n_v = v(lo_n)
echo "op_lo_p_v = $&op_lo_p_v"
echo "op_lo_n_v = $&op_lo_n_v"

save v(lo_p) v(lo_n) i(vbuf) v(vdd)
tran 1p 40n 0 5p

* levels and supply over the last ten periods
meas tran supply_current avg i(vbuf) from=30n to=40n
meas tran highest max v(lo_p) from=30n to=40n
meas tran lowest min v(lo_p) from=30n to=40n
let lobuf_ma = supply_current * 1e3
echo "lobuf_ma = $&lobuf_ma"
echo "lo_high_v = $&highest"
echo "lo_low_v = $&lowest"

* crossing, both edges
* Nine whole periods keep the last edge inside the run, because a crossing missed
* past 40 ns would keep its old value without an error.
let total = 0
let edge = 1
repeat 18
  meas tran crossing find v(lo_p) when v(lo_p)=v(lo_n) td=30n cross=$&edge
  let total = total + crossing
  let edge = edge + 1
end
let lo_cross_v = total / 18
echo "lo_cross_v = $&lo_cross_v"

* edges, 10 to 90 % of vdd
let low_level = 0.1 * v(vdd)[0]
let high_level = 0.9 * v(vdd)[0]
let rise_total = 0
let fall_total = 0
let edge = 1
repeat 9
  meas tran start when v(lo_p)=$&low_level td=30n rise=$&edge
  meas tran stop when v(lo_p)=$&high_level td=$&start rise=1
  let rise_total = rise_total + stop - start
  meas tran start when v(lo_p)=$&high_level td=30n fall=$&edge
  meas tran stop when v(lo_p)=$&low_level td=$&start fall=1
  let fall_total = fall_total + stop - start
  let edge = edge + 1
end
let lo_rise_ps = rise_total / 9 * 1e12
let lo_fall_ps = fall_total / 9 * 1e12
echo "lo_rise_ps = $&lo_rise_ps"
echo "lo_fall_ps = $&lo_fall_ps"

.endc

.end
