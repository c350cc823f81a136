cosira noise in one static lo state

.include spice/cosira.spice

vdd vdd 0 {vdd}
iref vdd iref 50u
vref vcm_ref 0 {vdd/2}

* differential rf source, 50 ohm a side, lo inputs idle through their 50 ohm
vrf rfs_p rfs_n dc 0 ac 1
rdc rfs_n 0 1g
rrf_p rfs_p rf_p 50
rrf_n rfs_n rf_n 50
rlo_p lo_in_p 0 50
rlo_n lo_in_n 0 50

xdut vdd 0 rf_p rf_n lo_in_p lo_in_n if_p if_n vcm_ref iref cosira

rif if_p if_n 1k
cif_p if_p 0 1p
cif_n if_n 0 1p

* test currents into the quad and into the if port
iquad xdut.x_n xdut.x_p dc 0 ac 0
iif if_n if_p dc 0 ac 0

.nodeset v(xdut.lo_p)={vdd} v(xdut.lo_n)=0

.control
op
echo "op_lo_p_v = $&v(xdut.lo_p)"
echo "op_lo_n_v = $&v(xdut.lo_n)"
echo "op_x_p_v = $&v(xdut.x_p)"
noise v(if_p,if_n) vrf lin 11 100e6 1100e6
setplot noise1
display
.endc
.end
