.subckt cosira_gm in_p in_n x_p x_n sn_p sn_n sp_p sp_n bias_n bias_p vdd vss

* positive half

* 3.6 pF couplings keep the divider into the gates near 0.89
xccn_p in_p gn_p cap_cmim w=49u l=49u
xccp_p in_p gp_p cap_cmim w=49u l=49u

* 5 kohm gate feeds, well above the 0.3 kohm gate impedance at 900 MHz;
* more would slow the bias start-up through the 4.4 pF on each gate
xrbn_p bias_n gn_p vss rppd w=1u l=19u b=0
xrbp_p bias_p gp_p vss rppd w=1u l=19u b=0

* 2.0 mA, 40 fingers of 1.5 um to match the 1.5 um mirror reference
xmn_p x_p gn_p sn_p vss sg13_lv_nmos w=60u l=0.2u ng=40

* 1.4 mA, 37 fingers of 2 um to match the pmos reference
xmp_p x_p gp_p sp_p vdd sg13_lv_pmos w=74u l=0.2u ng=37

* 0.8 pF across each gate sets the input q near 2.5 with the coils
xcgn_p gn_p sn_p cap_cmim w=23u l=23u
xcgp_p gp_p sp_p cap_cmim w=23u l=23u

* negative half

xccn_n in_n gn_n cap_cmim w=49u l=49u
xccp_n in_n gp_n cap_cmim w=49u l=49u
xrbn_n bias_n gn_n vss rppd w=1u l=19u b=0
xrbp_n bias_p gp_n vss rppd w=1u l=19u b=0
xmn_n x_n gn_n sn_n vss sg13_lv_nmos w=60u l=0.2u ng=40
xmp_n x_n gp_n sp_n vdd sg13_lv_pmos w=74u l=0.2u ng=37
xcgn_n gn_n sn_n cap_cmim w=23u l=23u
xcgp_n gp_n sp_n cap_cmim w=23u l=23u

.ends cosira_gm
