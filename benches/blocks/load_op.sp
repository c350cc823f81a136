cosira_load differential IF impedance at 100 MHz, ctrl set for 0.6 mA a side

vdd vdd 0 {vdd}

* the quad's 0.6 mA a side, drawn by ideal sinks so that they add no conductance
isink_p if_p 0 0.6m
isink_n if_n 0 0.6m

* ctrl servo in place of the CMFB amplifier: it holds the sensed common mode at vdd/2, where
* both loads carry the sinks' 0.6 mA, and its 1 F filter holds ctrl still at 100 MHz; its output
* stays between the rails, since an unbounded one finds a false solution with the loads' gates
* far above vdd feeding the sinks through the gate oxide
vref ref 0 {vdd/2}
bservo servo 0 v = {vdd}*(0.5 + 0.5*tanh(200*(v(cm) - v(ref))))
rservo servo ctrl 1
cservo ctrl 0 1
.nodeset v(if_p)={vdd/2} v(if_n)={vdd/2} v(cm)={vdd/2} v(ctrl)={vdd/2}

xdut if_p if_n cm ctrl vdd cosira_load

* unit differential test current, from if_n into if_p
itest if_n if_p dc 0 ac 1

.control
set num_threads=1
op
let supply_ma = -1000*i(vdd)
let ctrl_v = v(ctrl)
let cm_v = v(cm)
echo "supply_ma = $&supply_ma"
echo "ctrl_v = $&ctrl_v"
echo "cm_v = $&cm_v"
ac lin 1 100meg 100meg
let z = v(if_p) - v(if_n)
let z_diff_kohm = mag(z)/1000
let z_real_kohm = real(z)/1000
let z_phase_deg = 180*ph(z)/pi
echo "z_diff_kohm = $&z_diff_kohm"
echo "z_real_kohm = $&z_real_kohm"
echo "z_phase_deg = $&z_phase_deg"
.endc
.end
