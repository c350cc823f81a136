.subckt cosira_bias iref bias_n bias_p bias_tail vdd vss

* nmos reference

* the rppd drop holds the reference drain near node x rather than at vgs,
* because dibl at l = 0.2 um would otherwise move In by 9 % at slow
xrshift iref dref vss rppd w=1u l=11u b=0
xmref dref iref vss vss sg13_lv_nmos w=1.5u l=0.2u ng=1

* pmos reference, 150 uA
xmpsink pref iref vss vss sg13_lv_nmos w=4.5u l=0.2u ng=3
xmpref pref pref vdd vdd sg13_lv_pmos w=8u l=0.2u ng=4

* cmfb tail reference, 20 uA, half the tail's 32/2
xmtsrc tref pref vdd vdd sg13_lv_pmos w=1.07u l=0.2u ng=1
xmtref tref tref vss vss sg13_lv_nmos w=16u l=2u ng=4

* rc filters keep rf and reference noise off the gate feeds
xrfn iref bias_n vss rppd w=1u l=8u b=0
xcfn bias_n vss cap_cmim w=30u l=30u
xrfp pref bias_p vss rppd w=1u l=8u b=0
xcfp vdd bias_p cap_cmim w=30u l=30u
xrft tref bias_tail vss rppd w=1u l=8u b=0
xcft bias_tail vss cap_cmim w=15u l=15u

.ends cosira_bias
