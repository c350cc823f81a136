.subckt cosira vdd vss rf_p rf_n lo_in_p lo_in_n if_p if_n vcm_ref iref

* input coils
xlg_p rf_p in_p cosira_coil l=20n
xlg_n rf_n in_n cosira_coil l=20n

* transconductor and its degeneration
xgm in_p in_n x_p x_n sn_p sn_n sp_p sp_n bias_n bias_p vdd vss cosira_gm
xlsn_p sn_p vss cosira_coil l=4.5n
xlsn_n sn_n vss cosira_coil l=4.5n
xlsp_p sp_p vdd cosira_coil l=9n
xlsp_n sp_n vdd cosira_coil l=9n

* switching quad and lo buffer
xquad x_p x_n lo_p lo_n if_p if_n vss cosira_quad
xlobuf lo_in_p lo_in_n lo_p lo_n vdd vss cosira_lobuf

* loads and common-mode loop
xload if_p if_n cm ctrl vdd cosira_load
xcmfb cm vcm_ref ctrl bias_tail vdd vss cosira_cmfb

xbias iref bias_n bias_p bias_tail vdd vss cosira_bias

* wire loads between blocks, estimated
cwin_p in_p vss 20f
cwin_n in_n vss 20f
cwx_p x_p vss 30f
cwx_n x_n vss 30f
cwlo_p lo_p vss 40f
cwlo_n lo_n vss 40f
cwif_p if_p vss 25f
cwif_n if_n vss 25f
cwcm cm vss 10f

.ends cosira
