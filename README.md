# Cosira

Cosira is a 900 MHz double-balanced downconversion mixer for the receive chain of a
cellular handset, on IHP SG13G2 with sg13_lv devices and one 1.2 V supply (1.08 to
1.32 V, -20 to 85 C). It takes a 100 ohm differential RF port to a 100 MHz
differential IF, with a 1 GHz LO. Each half of its transconductor is an NMOS and a
PMOS common-source pair driven in phase through cap_cmim couplings, with both drains
on one source node (x) of the switching quad. The PMOS supplies most of the NMOS
bias current, so the quad and its loads carry only the remainder while the two
signal currents add.

```
          Lg          +----------------+  x_p  +-------------+  if_p   +--------------+
 rf_p ---coil---in_p--| cosira_gm      |-------| cosira_quad |----+----| cosira_load  |
 rf_n ---coil---in_n--| Mn, Mp a half  |-------|             |----+----| + cm sense   |
                      | Ls_n, Ls_p     |  x_n  +-------------+  if_n   +--------------+
                      +----------------+              | lo_p lo_n          | cm   ^ ctrl
                        ^ bias_n bias_p               |                    v      |
 iref --> cosira_bias --+              cosira_lobuf <-+-- lo_in_p/n   cosira_cmfb <-- vcm_ref
                        +---- bias_tail --------------------------------> (tail)
```

| Block | File | Contents |
|---|---|---|
| cosira_gm | spice/cosira_gm.spice | per half: Mn 60/0.2, Mp 74/0.2, cap_cmim couplings, gate capacitors, rppd gate feeds |
| cosira_quad | spice/cosira_quad.spice | four NMOS switches 40/0.3 |
| cosira_load | spice/cosira_load.spice | PMOS current sources 300/2, rsil sense resistors bridged by cap_cmim |
| cosira_cmfb | spice/cosira_cmfb.spice | degenerated NMOS pair with PMOS mirror load, two tails |
| cosira_bias | spice/cosira_bias.spice | references for both transconductor gates and the CMFB tail |
| cosira_lobuf | spice/cosira_lobuf.spice | two self-biased inverter chains with a weak latch between them |
| cosira_coil | spice/cosira_coil.spice | lumped coil with a Q of 10 at 900 MHz |
| cosira | spice/cosira.spice | top level: the blocks and the six coils |

## Results

RESULTS_TABLE

## Use

Set up the Python packages once, then run the main job, the mismatch benches or
everything that CI runs:

```
python3 -m pip install numpy scipy scikit-rf matplotlib pytest
make sim CORNER=slow VDD=1.08 TEMP=-20
make mc SEED=7
make check
```

`make sim` runs conversion gain and LO feedthrough (mixer), the noise estimate
(noise) and the input match (match) at one corner, with supply and temperature
overridden where given. `make blocks CORNER=...` runs the block benches.
`make check` runs the pytest cases of the measurement package, then `signoff run`
on each configuration in signoff/, and prints signoff/pending.

The project needs `signoff`, its sign-off command, together with ngspice and the
IHP SG13G2 kit under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list
(signoff/pending). No package named by the specification had to be replaced.

## Benches

Benches are under benches/. mixer and startup are plain decks with a Python step
after them. mixer_mc, noise, match and cmfb_loop are commands, because each runs
more than one deck: mixer_mc runs the mixer under the sample's models and again
under the same header with every mismatch section renamed to its nominal one,
and the static benches first find an operating point with the LO buffer pushed
into each of its two states. Each bench `.include`s the top level
(spice/cosira.spice); signoff/cosira.toml lists the leaf blocks. The measurement
code is the package in python/cosira_meas, with its tests in tests/.

The noise figure is an estimate from .noise with the LO held in each static
state, because ngspice has no periodic noise analysis and its devices are silent
in a transient.

## Documents

- doc/budget.rst: the budgets as the design stands.
- doc/design_review.rst: the review findings and what covers each.
- doc/failures.rst: design failures met, with cause and fix.
