cosira start-up: supply ramp with the lo running

.include spice/cosira.spice

vdd vdd 0 pwl(0 0 20n {vdd})
iref vdd iref pwl(0 0 20n 50u)
vref vcm_ref 0 pwl(0 0 20n {vdd/2})

rrf_p rf_p 0 50
rrf_n rf_n 0 50

vlo_p los_p 0 dc 0 sin(0 0.4472 1e9 0 0 0)
vlo_n los_n 0 dc 0 sin(0 0.4472 1e9 0 0 180)
rlo_p los_p lo_in_p 50
rlo_n los_n lo_in_n 50

xdut vdd 0 rf_p rf_n lo_in_p lo_in_n if_p if_n vcm_ref iref cosira

rif if_p if_n 1k
cif_p if_p 0 1p
cif_n if_n 0 1p

.control
save v(vdd) v(if_p) v(if_n) v(vcm_ref) v(xdut.xcore.lo_p)
tran 10p 600n 0 10p uic
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) v(if_p) v(if_n) v(vcm_ref) v(xdut.xcore.lo_p)
.endc
.end
