.subckt cosira_core in_p in_n sn_p sn_n sp_p sp_n lo_in_p lo_in_n if_p if_n vcm_ref iref vdd vss

* transconductor
xgm in_p in_n x_p x_n sn_p sn_n sp_p sp_n bias_n bias_p vdd vss cosira_gm

* switching quad and lo buffer
xquad x_p x_n lo_p lo_n if_p if_n vss cosira_quad
xlobuf lo_in_p lo_in_n lo_p lo_n vdd vss cosira_lobuf

* loads and common-mode loop
xload if_p if_n cm ctrl vdd cosira_load
xcmfb cm vcm_ref ctrl bias_tail vdd vss cosira_cmfb

xbias iref bias_n bias_p bias_tail vdd vss cosira_bias

.ends cosira_core
