cosira mixer: conversion gain, power, output common mode, lo feedthrough

.include spice/cosira.spice

.param vrf_pk=4.472m vlo_pk=0.4472 iz_pk=10u
.param frf=900e6 flo=1e9 fz_low=50e6 fz_high=150e6

vdd vdd 0 {vdd}
iref vdd iref 50u
vref vcm_ref 0 {vdd/2}

* rf, -40 dBm available, 50 ohm a side
vrf_p rfs_p 0 dc 0 sin(0 {vrf_pk} {frf} 0 0 0)
vrf_n rfs_n 0 dc 0 sin(0 {vrf_pk} {frf} 0 0 180)
rrf_p rfs_p rf_p 50
rrf_n rfs_n rf_n 50

* lo, 0 dBm available into 100 ohm differential
vlo_p los_p 0 dc 0 sin(0 {vlo_pk} {flo} 0 0 0)
vlo_n los_n 0 dc 0 sin(0 {vlo_pk} {flo} 0 0 180)
rlo_p los_p lo_in_p 50
rlo_n los_n lo_in_n 50

xdut vdd 0 rf_p rf_n lo_in_p lo_in_n if_p if_n vcm_ref iref cosira

* if load
rif if_p if_n 1k
cif_p if_p 0 1p
cif_n if_n 0 1p

* small differential probe currents beside the if for its impedance
iz_low if_n if_p dc 0 sin(0 {iz_pk} {fz_low})
iz_high if_n if_p dc 0 sin(0 {iz_pk} {fz_high})

* an operating point near the running one, so that newton converges from it at once
.nodeset v(xdut.xcore.lo_p)={vdd} v(xdut.xcore.lo_n)=0 v(xdut.xcore.xlobuf_latch_p)={vdd} v(xdut.xcore.xlobuf_latch_n)=0
.nodeset v(iref)=0.6 v(xdut.xcore.ctrl)={vdd-0.65} v(if_p)={vdd/2} v(if_n)={vdd/2}
.nodeset v(xdut.xcore.x_p)={vdd/2-0.08} v(xdut.xcore.x_n)={vdd/2-0.08}

.control
save v(vdd) v(if_p) v(if_n) v(vcm_ref) v(xdut.xcore.x_p) v(xdut.xcore.x_n) v(xdut.xcore.lo_p) v(xdut.xcore.lo_n) i(vdd)
tran 5p 160n 90n 5p
set wr_singlescale
set wr_vecnames
wrdata mixer.dat v(vdd) v(if_p) v(if_n) v(vcm_ref) v(xdut.xcore.x_p) v(xdut.xcore.x_n) v(xdut.xcore.lo_p) v(xdut.xcore.lo_n) i(vdd)
.endc
.end
