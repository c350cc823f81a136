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

.ends cosira_cmfb
