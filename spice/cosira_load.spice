.subckt cosira_load if_p if_n cm ctrl vdd

* current-source loads
xmp1 if_p ctrl vdd vdd sg13_lv_pmos w=300u l=2u ng=60 $ 0.6 mA at vdsat near 0.25 V, long for ro and matching
xmp2 if_n ctrl vdd vdd sg13_lv_pmos w=300u l=2u ng=60 $ 0.6 mA at vdsat near 0.25 V, long for ro and matching

* common-mode sense
* the resistor bodies go to vdd because the resistors sit in an n-well and the block has no vss pin
xrp if_p cm vdd rsil w=0.5u l=1485u $ 20 kohm, 40 kohm across the if port
xrn if_n cm vdd rsil w=0.5u l=1485u $ 20 kohm, 40 kohm across the if port
xcp if_p cm cap_cmim w=14u l=14u $ 0.3 pF, offsets the pair and resistor capacitance at cm
xcn if_n cm cap_cmim w=14u l=14u $ 0.3 pF, offsets the pair and resistor capacitance at cm

.ends cosira_load
