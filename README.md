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

| Block | File | Contents | Layout |
|---|---|---|---|
| cosira_gm | spice/cosira_gm.spice | per half: Mn 60/0.2, Mp 74/0.2, cap_cmim couplings, gate capacitors, rppd gate feeds | layout/gm.py, halves mirrored |
| cosira_quad | spice/cosira_quad.spice | four NMOS switches 40/0.3 | layout/quad.py, common centroid with dummies |
| cosira_load | spice/cosira_load.spice | PMOS current sources 300/2, rsil sense resistors bridged by cap_cmim | schematic |
| cosira_cmfb | spice/cosira_cmfb.spice | degenerated NMOS pair with PMOS mirror load, two tails | layout/cmfb.py, interdigitated with dummies |
| cosira_bias | spice/cosira_bias.spice | references for both transconductor gates and the CMFB tail | schematic |
| cosira_lobuf | spice/cosira_lobuf.spice | two self-biased inverter chains with a weak latch between them | schematic |
| cosira_coil | spice/cosira_coil.spice | lumped coil with a Q of 10 at 900 MHz | never drawn |
| cosira | spice/cosira.spice | top level: the blocks, the six coils and the estimated wires between blocks | |

## Results

<!-- results: written by doc/results_table.py -->
From the run `bash .ci/run` (make check, then `signoff run signoff/cosira.toml`) on a fresh clone of commit 0a5c2f5, at the corners typical, slow, slow_hot and fast of signoff/corners.limits.toml, with 16 mismatch samples at slow; verdict SIGNOFF OPEN with the two model rows pending. Every figure comes from the schematic netlists of the blocks (spice/*.spice, wire loads estimated) simulated in ngspice by the bench of its row; the noise figure is an estimate from .noise. 'Where' names the corner or mismatch sample of the worst value.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain, differential IF over available RF voltage | at least 12 | 15.319 | dB | slow_hot | 15.319 | 17.332 | met on the schematic |
| DSB noise figure, estimate from .noise | at most 12 | 5.0095 | dB | slow_hot | 3.74 | 5.0095 | met on the schematic |
| Output common mode from reference, LO running, every mismatch sample | at most 40 | 6.103 | mV | slow sample 5 | 0.090324 | 6.103 | met on the schematic |
| Conversion gain shift from the mismatch-free value, every mismatch sample | at most 1 | 0.36147 | dB | slow sample 4 | 0.011672 | 0.36147 | met on the schematic |
| LO at the IF output, differential, worst mismatch sample | at most -30 | -44.663 | dBm | slow sample 14 | -74.117 | -44.663 | met on the schematic |
| IIP3, two-tone at 899.5 and 900.5 MHz, model | at least -15 |  | dBm |  |  |  | not measured |
| Power from the supply, LO buffer included | at most 9 | 5.9344 | mW | typical | 5.9344 | 5.9344 | met on the schematic |
| Differential S11 at 900 MHz | at most -10 | -11.717 | dB | slow_hot | -17.841 | -11.717 | met on the schematic (stretch) |
| DSB noise figure estimate at typical | at most 9 | 4.2571 | dB | typical | 4.2571 | 4.2571 | met on the schematic (stretch) |
| Conversion gain at the typical corner alone | at least 12 | 16.236 | dB | typical | 16.236 | 16.236 | met on the schematic |
| Common-mode feedback loop phase margin | at least 45 | 57.044 | deg | slow | 57.044 | 70.934 | met on the schematic |
| From supply ramp to LO buffer swinging and output common mode settled | at most 500 | 427 | ns | slow | 306 | 427 | met on the schematic |
| Model against transistors, conversion gain | at most 0.5 |  | dB |  |  |  | not measured |
| Quad current per half over the two-tone peak signal current | at least 3 | 3.346 |  | fast | 3.346 | 5.0242 | met on the schematic |
| LO swing at the quad gates, share of the supply | at least 90 | 104.81 | % | fast | 104.81 | 107.97 | met on the schematic |
| Saturation margin of transconductors and loads, minimum over the transient, every mismatch sample | at least 0 | 181.7 | mV | slow sample 1 | 181.7 | 206.69 | met on the schematic |
<!-- end of results -->

## Use

```
make sim CORNER=slow VDD=1.08 TEMP=-20
make check
```

Every target that simulates first installs the Python packages (numpy, scipy,
scikit-rf, matplotlib, pytest and klayout, from PyPI), draws the core and extracts
it, so these two commands take a fresh clone to results.

| Target | What it does |
|---|---|
| make sim | conversion gain and LO feedthrough (mixer), the noise estimate (noise) and the input match (match) at one corner, supply and temperature overridden where given |
| make mc SEED=7 | the mismatch bench at slow, 16 samples drawn from the seed |
| make budget | the error budget by block (doc/budget.rst) |
| make layout | draws cosira_gm, cosira_quad and cosira_cmfb into build/gds |
| make netlists | Magic's extraction of the three cells, and the folded netlists that the mixer benches simulate |
| make extract | DRC, LVS and the block row of each drawn cell, then mixer, noise and match at CORNER on the extracted core |
| make blocks CORNER=... | the block benches |
| make check | what CI runs: the pytest cases, then `signoff run` on each configuration in signoff/, then signoff/pending |

The project needs `signoff`, its sign-off command, together with ngspice, KLayout
(with its Python module), Magic, netgen and the IHP SG13G2 kit under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list
(signoff/pending). No package named by the specification had to be replaced.

## Benches

Benches are under benches/. startup is a plain deck with a Python step after it.
mixer, mixer_mc, noise, match and cmfb_loop are commands. mixer and mixer_mc run
the deck benches/mixer.sp with probes on every finger of the quad, the LO buffer,
the transconductors and the loads, found by the nets on their drain and source,
because the extracted cells rename their devices. mixer_mc runs it under the
sample's models and again under the same header with every mismatch section
renamed to its nominal one. The static benches first find an operating point with
the LO buffer pushed into each of its two states. Every deck starts its operating
point from nodesets near the running point, so Newton converges without gmin
stepping. Each bench `.include`s the top level (spice/cosira.spice);
signoff/cosira.toml lists the leaf blocks and gives the drawn ones their layout and
folded extraction. rules measures LU.b and the wide-metal spacing rules on the
drawn GDS. The measurement code is the package in python/cosira_meas, with its
tests in tests/.

The planted faults are patches in tests/faults/, applied by signoff to a copy of
the project.

| Fault | Where | Caught by |
|---|---|---|
| cmfb_swap | CMFB sense and reference inputs swapped in spice/cosira.spice | cmfb_phase_margin, which goes negative |
| quad_drains | drains of m1 and m2 crossed in layout/quad.py | lvs of cosira_quad |

The block configurations signoff/cosira_gm.toml, signoff/cosira_quad.toml and
signoff/cosira_cmfb.toml run DRC, LVS and one operating-point bench of the block
alone (benches/blocks/gm_op.sp, quad_op.sp, cmfb_op.sp) on Magic's netlist.

The noise figure is an estimate from .noise with the LO held in each static
state, because ngspice has no periodic noise analysis and its devices are silent
in a transient.

## Documents

- doc/budget.rst: the budgets as the design stands, and the error budget by block.
- doc/corners.rst: the crossings of the supply, temperature and passive ranges.
- doc/layout.rst: the drawn cells, their checks and their extraction.
- doc/design_review.rst: the review findings and what covers each.
- doc/failures.rst: design failures met, with cause and fix.
