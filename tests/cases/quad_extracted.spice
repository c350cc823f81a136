quad extracted flat
M$1 X_P LO_P SN_P VSS sg13_lv_nmos L=0.13u W=8u
M$2 X_N LO_N SN_P VSS sg13_lv_nmos L=0.13u W=8u
M$3 X_P LO_N SN_N VSS sg13_lv_nmos
+ L=0.13u W=8u
M$4 X_N LO_P SN_N VSS sg13_lv_nmos L=0.13u W=8u
.end
