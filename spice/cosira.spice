.subckt cosira vdd vss rf_p rf_n lo_in_p lo_in_n if_p if_n vcm_ref iref

* input coils
xlg_p rf_p in_p cosira_coil l=20n
xlg_n rf_n in_n cosira_coil l=20n

* degeneration
xlsn_p sn_p vss cosira_coil l=4.5n
xlsn_n sn_n vss cosira_coil l=4.5n
xlsp_p sp_p vdd cosira_coil l=9n
xlsp_n sp_n vdd cosira_coil l=9n

xcore in_p in_n sn_p sn_n sp_p sp_n lo_in_p lo_in_n if_p if_n vcm_ref iref vdd vss cosira_core

.ends cosira
