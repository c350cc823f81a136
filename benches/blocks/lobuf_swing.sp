cosira_lobuf swing into the quad gates

vdd vdd 0 {vdd}

* lo source, 0 dbm available into 50 ohm a side
vlo_p source_p 0 sin(0 0.4472 1g)
vlo_n source_n 0 sin(0 -0.4472 1g)
rlo_p source_p lo_in_p 50
rlo_n source_n lo_in_n 50

xdut lo_in_p lo_in_n lo_p lo_n vdd 0 cosira_lobuf

* quad gates as the load, node x sinking the quad current of each half
xquad x_p x_n lo_p lo_n if_p if_n 0 cosira_quad
ix_p x_p 0 0.6m
ix_n x_n 0 0.6m
cx_p x_p 0 0.3p
cx_n x_n 0 0.3p
vif_p if_p 0 {vdd/2}
vif_n if_n 0 {vdd/2}

* The outputs alone cannot choose the latch state, so the latch nodes are set as well.
.nodeset v(xdut.latch_p)={vdd} v(xdut.latch_n)=0 v(lo_p)={vdd} v(lo_n)=0 v(x_p)=0.42 v(x_n)=0.42

.control
save v(lo_p) v(lo_n) v(vdd)
tran 1p 30n 0 5p

* levels over the last ten periods
meas tran high_p max v(lo_p) from=20n to=30n
meas tran high_n max v(lo_n) from=20n to=30n
meas tran low_p min v(lo_p) from=20n to=30n
meas tran low_n min v(lo_n) from=20n to=30n
let high = high_p
if high_n < high_p
  let high = high_n
end
let low = low_p
if low_n > low_p
  let low = low_n
end
let lo_swing_pct = 100 * (high - low) / v(vdd)[0]
echo "lo_swing_pct = $&lo_swing_pct"

* crossing, both edges
* Eighteen crossings from 20 ns end before the run does, because a crossing
* missed past the end would keep its old value without an error.
let total = 0
let edge = 1
repeat 18
  meas tran crossing find v(lo_p) when v(lo_p)=v(lo_n) td=20n cross=$&edge
  let total = total + crossing
  let edge = edge + 1
end
let lo_cross_v = total / 18
echo "lo_cross_v = $&lo_cross_v"
.endc

.end
