cosira cmfb loop gain, lo held in one state

.param vx_quiet = {vdd/2 - 0.08}

* supply and references
vdd vdd 0 {vdd}
vref_source vref_pin 0 {vdd/2}
rref vref_pin vref 1k
ibias vdd bias_tail 40u
xdiode bias_tail bias_tail 0 0 sg13_lv_nmos w=16u l=2u ng=4

* lo held with lo_p high
rlo_p lo_p vdd 50
rlo_n lo_n 0 50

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
xload if_p if_n cm ctrl_load vdd cosira_load
xcmfb cm vref ctrl_amp bias_tail vdd 0 cosira_cmfb

* loop broken in the ctrl line
* the load gates are held at dc by vhold, found below, and the amplifier reaches them only
* through cblock, so the operating point is the balanced one even when the inputs are swapped
vhold ctrl_hold 0 dc 0
lhold ctrl_hold ctrl_load 1meg
cblock ctrl_amp ctrl_drive 1
vinject ctrl_load ctrl_drive dc 0 ac 0
iinject 0 ctrl_load dc 0 ac 0

.control
* load gate voltage that puts the output common mode on vref
op
let supply = v(vdd)
dc vhold 0 $&supply 1m
let cm_offset = v(cm) - v(vref)
meas dc ctrl_balanced when cm_offset=0
alter vhold dc = $&ctrl_balanced
op
let cm_v = v(cm)
let ctrl_v = v(ctrl_load)
let ctrl_amp_v = v(ctrl_amp)
let tail_v = min(v(xcmfb.tail_p), v(xcmfb.tail_n))
echo "cm_v = $&cm_v"
echo "ctrl_v = $&ctrl_v"
echo "ctrl_amp_v = $&ctrl_amp_v"
echo "tail_v = $&tail_v"

* voltage injection
alter vinject ac = 1
ac dec 40 1k 10g
let tv = -v(ctrl_drive)/v(ctrl_load)
let load_gain = (v(if_p) + v(if_n))/(2*v(ctrl_load))
let sense_gain = 2*v(cm)/(v(if_p) + v(if_n))
set voltage_plot = $curplot

* current injection
alter vinject ac = 0
alter iinject ac = 1
ac dec 40 1k 10g
let i_driver = i(vinject)
let ti = i_driver/(1 - i_driver)

* combined loop gain
let t = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let t_db = db(t)
let t_phase = 180/pi*cph(t)
let loop_gain_db = t_db[0]
let load_gain_db = db({$voltage_plot}.load_gain[0])
let sense_gain_db = db({$voltage_plot}.sense_gain[0])
let amp_gain_db = loop_gain_db - load_gain_db - sense_gain_db
if t_phase[0] > 90
  let t_phase = t_phase - 360
end
if t_phase[0] < -270
  let t_phase = t_phase + 360
end
meas ac ugf_hz when t_db=0 cross=1
meas ac phase_ugf find t_phase at=$&ugf_hz
let ugf_mhz = ugf_hz/1e6
let phase_margin_deg = 180 + phase_ugf
echo "loop_gain_db = $&loop_gain_db"
echo "load_gain_db = $&load_gain_db"
echo "sense_gain_db = $&sense_gain_db"
echo "amp_gain_db = $&amp_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
