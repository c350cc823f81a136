.subckt cosira_bias iref bias_n bias_p bias_tail vdd vss

* nmos reference
* the rppd drop holds the reference drain near node x rather than at vgs,
* because dibl at l = 0.2 um would otherwise move In by 9 % at slow
xrshift iref dref vss rppd w=1u l=11u b=0
xmref dref iref vss vss sg13_lv_nmos w=1.5u l=0.2u ng=1
xrfn iref bias_n vss rppd w=8u l=1u b=0 $ 30 ohm, keeps the two ports apart
xcfn bias_n vss cap_cmim w=30u l=30u

* start-up kick
* The bench's 50 uA alone takes over 100 ns to charge the 10 pF of the nmos gate feeds,
* so a source of its own adds about 150 uA until the gate replica passes the sense
* threshold. It is switched off completely after that and adds nothing at the operating point.
xrkick kref enable vss rppd w=1u l=12u b=0 $ 3 kohm, 150 uA at typical
xmken enable kick vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmkref kref kref vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1
xmksrc iref kref vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2 $ twice the diode
xmkoff kref kick vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ holds xmksrc off once released

* pmos reference, 150 uA
xmpsink bias_p iref vss vss sg13_lv_nmos w=4.5u l=0.2u ng=3
xmpref bias_p bias_p vdd vdd sg13_lv_pmos w=8u l=0.2u ng=4
xcfp vdd bias_p cap_cmim w=30u l=30u

* cmfb tail reference, 40 uA
* it has a chain of its own so that the cmfb runs while bias_p is held at start-up
xmtsink ptail iref vss vss sg13_lv_nmos w=1.2u l=0.2u ng=1
xmtp ptail ptail vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1
xmtsrc tref ptail vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1
xmtref tref tref vss vss sg13_lv_nmos w=16u l=2u ng=4 $ the cmfb tails copy it
xrft tref bias_tail vss rppd w=1u l=8u b=0
xcft bias_tail vss cap_cmim w=15u l=15u

* kick release
* The kick runs until a replica of the nmos gate feed (same rc) passes the sense threshold.
* bias_p is not held at vdd meanwhile: the pmos gates start near 0.3 V, coupled to the grounded
* input, so the pmos transconductor leads anyway, and a hold only made In overtake Ip in one step
* that slammed the if common mode to ground. The cmfb's start-up boost follows the gradual crossing.
xrrep bias_n replica vss rppd w=0.5u l=38u b=0 $ 20 kohm, with xcrep the 22 ns of a gate feed
xcrep replica vss cap_cmim w=27u l=27u $ 1.1 pF
xdrep replica vdd dpantenna w=0.48u l=0.48u $ the plate of xcrep on a gate, reverse biased
xmsn kick replica vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ trips 0.07 to 0.15 V below the final bias_n, so bias_n sags less after the kick
xmsp kick vss vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 $ weak pull-up, a few uA

.ends cosira_bias
