cosira_bias operating point: start-up current left once the kick is released

vdd vdd 0 {vdd}
iref vdd iref 50u

xdut iref bias_n bias_p bias_tail vdd 0 cosira_bias

* gate feeds of both transconductor halves
rfn_p bias_n gn_p 5k
rfn_n bias_n gn_n 5k
cgn_p gn_p 0 4.4p
cgn_n gn_n 0 4.4p
rfp_p bias_p gp_p 5k
rfp_n bias_p gp_n 5k
cgp_p gp_p 0 4.4p
cgp_n gp_n 0 4.4p

* cmfb tails, drains held near the pair's common source
xtail_p tail bias_tail 0 0 sg13_lv_nmos w=16u l=2u ng=4
xtail_n tail bias_tail 0 0 sg13_lv_nmos w=16u l=2u ng=4
vtail tail 0 0.3

* The extracted cell renames its devices, so the current of xmksrc is read from a copy of it
* biased at its own gate and drain voltages in a second operating point.
xkick kick_d kick_g vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2
vkick_g kick_g 0 0
vkick_d kick_d 0 0

.control
set num_threads=1
op
let kref_v = v(xdut.kref)
let iref_v = v(iref)
echo "bias_n_v = $&v(bias_n)"
echo "iref_v = $&iref_v"
echo "bias_p_v = $&v(bias_p)"
echo "bias_tail_v = $&v(bias_tail)"
let tail_ua = abs(i(vtail))*1e6
echo "tail_ua = $&tail_ua"
echo "kick_v = $&v(xdut.kick)"
echo "replica_v = $&v(xdut.replica)"
echo "kref_v = $&kref_v"
alter vkick_g dc = $&kref_v
alter vkick_d dc = $&iref_v
op
let kick_ua = abs(i(vkick_d))*1e6
let startup_ua = kick_ua
echo "kick_ua = $&kick_ua"
echo "startup_ua = $&startup_ua"
.endc
.end
