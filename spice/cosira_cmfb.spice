.subckt cosira_cmfb cm vref ctrl bias_tail vdd vss

* input pair
* the pair is degenerated between two tails instead of loading ctrl with more capacitance,
* because that capacitance would have to slew at start-up from the same 80 uA
xm1 mirror cm tail_p vss sg13_lv_nmos w=48u l=2u ng=8 $ weak inversion keeps the tails above 0.15 V at slow
xm2 ctrl vref tail_n vss sg13_lv_nmos w=48u l=2u ng=8 $ weak inversion keeps the tails above 0.15 V at slow
xrd tail_p tail_n vss rppd w=1u l=35u $ 9 kohm, pair transconductance cut to a third

* mirror load
xm3 mirror mirror vdd vdd sg13_lv_pmos w=10u l=1u ng=1 $ current density of a load finger, so ctrl rests near the diode
xm4 ctrl mirror vdd vdd sg13_lv_pmos w=10u l=1u ng=1 $ current density of a load finger, so ctrl rests near the diode

* tails
xm5 tail_p bias_tail vss vss sg13_lv_nmos w=16u l=2u ng=4 $ copy of the 16/2 reference diode, 40 uA
xm6 tail_n bias_tail vss vss sg13_lv_nmos w=16u l=2u ng=4 $ copy of the 16/2 reference diode, 40 uA

* start-up boost
* The loads stay off while the pmos transconductor leads at start-up. When the nmos one overtakes it,
* the if common mode falls faster than the pair's 80 uA can slew the 12 pF of load gates, so ctrl is
* pulled down directly while cm is below about 0.57 V and the loads carry under a fifth of their current.
* At the operating point stop is high and the boost is off at every corner.
xm7 fall cm vss vss sg13_lv_nmos w=0.6u l=1u ng=1 $ against xm8, fall rises below cm of 0.55 to 0.58 V
xm8 fall vss vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 $ 7 to 15 uA, on from the start of the ramp
xm9 stop ctrl vdd vdd sg13_lv_pmos w=10u l=2u ng=4 $ a thirtieth of a load
xm10 stop bias_tail vss vss sg13_lv_nmos w=1.6u l=2u ng=1 $ 4 uA, so stop rises with the loads at 0.12 mA
xm11 stop vss vdd vdd sg13_lv_pmos w=0.3u l=8u ng=1 $ under 2 uA, keeps the boost off until the tails are biased
xm12 go stop vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm13 go stop vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm14 ctrl go pass vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 0.25 to 0.7 mA with xm15, more overshoots the stop
xm15 pass fall vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 0.25 to 0.7 mA with xm14, more overshoots the stop

.ends cosira_cmfb
