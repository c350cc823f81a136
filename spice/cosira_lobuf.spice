.subckt cosira_lobuf lo_in_p lo_in_n lo_p lo_n vdd vss

* input coupling
xcin_p lo_in_p gate_p cap_cmim w=16u l=16u $ 0.38 pf, 20x the first gate
xcin_n lo_in_n gate_n cap_cmim w=16u l=16u $ 0.38 pf, 20x the first gate

* self-biased first stage
xrf_p first_p gate_p vss rppd w=0.5u l=40u b=0 $ 21 kohm, high-pass corner near 0.1 ghz
xn1_p first_p gate_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ small, sees the whole lo swing
xp1_p first_p gate_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ 2x nmos, bias near vdd/2
xrf_n first_n gate_n vss rppd w=0.5u l=40u b=0 $ 21 kohm, high-pass corner near 0.1 ghz
xn1_n first_n gate_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ small, sees the whole lo swing
xp1_n first_n gate_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ 2x nmos, bias near vdd/2

* second stage
xn2_p latch_p first_p vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ 5x the latch nmos
xp2_p latch_p first_p vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ 5x the latch pmos
xn2_n latch_n first_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ 5x the latch nmos
xp2_n latch_n first_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ 5x the latch pmos

* phase latch
* The second stage idles with its input at its own threshold, so this weak pair
* holds one of two static states. Select it with .nodeset on latch_p and latch_n,
* because no dc path leads back from lo_p and lo_n.
xnl_p latch_n latch_p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak, the lo overrides it
xpl_p latch_n latch_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ weak, the lo overrides it
xnl_n latch_p latch_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak, the lo overrides it
xpl_n latch_p latch_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ weak, the lo overrides it

* predriver, low threshold
xn3_p drive_p latch_p vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ strong, early fall of drive
xp3_p drive_p latch_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ weak, late rise of drive
xn3_n drive_n latch_n vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ strong, early fall of drive
xp3_n drive_n latch_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ weak, late rise of drive

* output stage, high threshold
xn4_p lo_p drive_p vss vss sg13_lv_nmos w=6u l=0.13u ng=4 $ weak, late fall lifts the crossing
xp4_p lo_p drive_p vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 $ 60 ps rise into the quad gates
xn4_n lo_n drive_n vss vss sg13_lv_nmos w=6u l=0.13u ng=4 $ weak, late fall lifts the crossing
xp4_n lo_n drive_n vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 $ 60 ps rise into the quad gates

.ends cosira_lobuf
