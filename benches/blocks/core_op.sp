cosira_core operating point: output common mode from vcm_ref with the lo held in one state

vdd vdd 0 {vdd}
iref vdd iref 50u
vref vcm_ref 0 {vdd/2}

* the coils are shorts at dc
xdut in_p in_n 0 0 vdd vdd lo_in_p lo_in_n if_p if_n vcm_ref iref vdd 0 cosira_core

* rf and lo sources at rest
rin_p in_p 0 50
rin_n in_n 0 50
rlo_p lo_in_p 0 50
rlo_n lo_in_n 0 50

rif if_p if_n 1k

* an operating point near the running one, lo_p high
.nodeset v(xdut.lo_p)={vdd} v(xdut.lo_n)=0 v(xdut.xlobuf.latch_p)={vdd} v(xdut.xlobuf.latch_n)=0
.nodeset v(iref)=0.6 v(xdut.ctrl)={vdd-0.65} v(if_p)={vdd/2} v(if_n)={vdd/2}
.nodeset v(xdut.x_p)={vdd/2-0.08} v(xdut.x_n)={vdd/2-0.08}

* The latch is first pushed into its state by a current between its nodes, which is then
* swept to zero, so that each point starts from the last and gmin stepping cannot drop the
* state on the way.
ikick xdut.xlobuf.latch_n xdut.xlobuf.latch_p dc 50u

.control
save v(if_p) v(if_n) v(vcm_ref) v(vdd) v(xdut.lo_p) v(xdut.lo_n) v(xdut.x_p) v(xdut.x_n)
dc ikick 50u 0 -5u
let last = length(v(vdd)) - 1
let supply = v(vdd)[last]
let lo_p_v = v(xdut.lo_p)[last]
let lo_n_v = v(xdut.lo_n)[last]
let x_p_v = v(xdut.x_p)[last]
let x_n_v = v(xdut.x_n)[last]
let cm_error_mv = 1e3*abs((v(if_p)[last] + v(if_n)[last])/2 - v(vcm_ref)[last])
echo "lo_p_v = $&lo_p_v"
echo "lo_n_v = $&lo_n_v"
echo "x_p_v = $&x_p_v"
echo "x_n_v = $&x_n_v"

* a lo that is not static leaves the figure out, through a measure that cannot be made
if lo_p_v > 0.9*supply & lo_n_v < 0.1*supply
  echo "cm_error_mv = $&cm_error_mv"
else
  echo "the lo is not static: lo_p $&lo_p_v V, lo_n $&lo_n_v V"
  meas dc lo_state find v(xdut.lo_p) at=1
  let unused = lo_state
end
.endc
.end
