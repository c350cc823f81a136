.subckt cosira_gm in_p in_n x_p x_n sn_p sn_n sp_p sp_n bias_n bias_p vdd vss

* positive half

* 3.6 pF couplings keep the divider into the gates near 0.89
xccn_p in_p gn_p cap_cmim w=49u l=49u
xccp_p in_p gp_p cap_cmim w=49u l=49u

* 5 kohm gate feeds, well above the 0.3 kohm gate impedance at 900 MHz;
* more would slow the bias start-up through the 4.4 pF on each gate
xrbn_p bias_n gn_p vss rppd w=1u l=19u b=0
xrbp_p bias_p gp_p vss rppd w=1u l=19u b=0

* 2.0 mA in two 30/0.2 devices of 20 fingers of 1.5 um, the finger of the mirror reference,
* placed a b b a with the other half's pair so that both halves share one centroid
xmn_pa x_p gn_p sn_p vss sg13_lv_nmos w=30u l=0.2u ng=20
xmn_pb x_p gn_p sn_p vss sg13_lv_nmos w=30u l=0.2u ng=20

* two 36/0.2 devices of 18 fingers of 2 um, the finger of the pmos reference.
* The 72 um lowers ip by about 2.7 % from 74 um and raises the quad current by about 6 %
xmp_pa x_p gp_p sp_p vdd sg13_lv_pmos w=36u l=0.2u ng=18
xmp_pb x_p gp_p sp_p vdd sg13_lv_pmos w=36u l=0.2u ng=18

* 0.8 pF across each gate sets the input q near 2.5 with the coils
xcgn_p gn_p sn_p cap_cmim w=23u l=23u
xcgp_p gp_p sp_p cap_cmim w=23u l=23u

* each coupling plate puts about 200 times its gate area of metal on the gate, more than
* the SG13G2 layout rules allow without a diode (Section 7.1). The smallest diode they accept
* adds under 1 fF. It is a p+ diode in an n-well on vdd, reverse biased with the gate 0.5 to
* 0.9 V below vdd. The n+ dantenna would serve as well, but its model (transit time 0.7 us)
* stalls the start-up transient near 0 V.
xdn_p gn_p vdd dpantenna w=0.48u l=0.48u
xdp_p gp_p vdd dpantenna w=0.48u l=0.48u

* negative half

xccn_n in_n gn_n cap_cmim w=49u l=49u
xccp_n in_n gp_n cap_cmim w=49u l=49u
xrbn_n bias_n gn_n vss rppd w=1u l=19u b=0
xrbp_n bias_p gp_n vss rppd w=1u l=19u b=0
xmn_na x_n gn_n sn_n vss sg13_lv_nmos w=30u l=0.2u ng=20
xmn_nb x_n gn_n sn_n vss sg13_lv_nmos w=30u l=0.2u ng=20
xmp_na x_n gp_n sp_n vdd sg13_lv_pmos w=36u l=0.2u ng=18
xmp_nb x_n gp_n sp_n vdd sg13_lv_pmos w=36u l=0.2u ng=18
xcgn_n gn_n sn_n cap_cmim w=23u l=23u
xcgp_n gp_n sp_n cap_cmim w=23u l=23u
xdn_n gn_n vdd dpantenna w=0.48u l=0.48u
xdp_n gp_n vdd dpantenna w=0.48u l=0.48u

.ends cosira_gm
