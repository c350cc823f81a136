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
| cosira_gm | spice/cosira_gm.spice | per half: Mn two 30/0.2, Mp two 36/0.2, cap_cmim couplings, gate capacitors, rppd gate feeds, dpantenna gate diodes | layout/gm.py, rows A B B A with dummies |
| cosira_quad | spice/cosira_quad.spice | four NMOS switches 40/0.3 | layout/quad.py, common centroid with dummies |
| cosira_load | spice/cosira_load.spice | PMOS current sources 300/2, rsil sense resistors bridged by cap_cmim | layout/load.py, interdigitated with dummies |
| cosira_cmfb | spice/cosira_cmfb.spice | degenerated NMOS pair with PMOS mirror load, two 40 uA tails, a start-up boost that pulls ctrl down while the common mode falls with the loads off | layout/cmfb.py, interdigitated with dummies |
| cosira_bias | spice/cosira_bias.spice | references for both transconductor gates and the CMFB tail, start-up kick | layout/bias.py, mirrors side by side with dummies |
| cosira_lobuf | spice/cosira_lobuf.spice | two self-biased inverter chains with a weak latch between them | layout/lobuf.py, chains mirrored |
| cosira_core | spice/cosira_core.spice | the six blocks and the connections between them | layout/core.py, straps of equal length by coordinates |
| cosira_coil | spice/cosira_coil.spice | lumped coil with a Q of 10 at 900 MHz | never drawn |
| cosira | spice/cosira.spice | top level: the core and the six coils | |

## Results

<!-- results: written by doc/results_table.py -->
From the run `bash .ci/run` (make check) on a fresh clone of commit a9f1098, at the corners typical, slow, slow_hot and fast of signoff/corners.limits.toml, with 16 mismatch samples at slow; its spec check of signoff/cosira.toml passed all 19 items in 546 s, and the whole run took 1031 s on 8 cores and 76.2 CPU minutes. 'From' names what each figure was measured on. The extracted core is Magic's extraction of the whole drawn core (cosira_core, its six blocks and the straps between them) reduced as doc/layout.rst describes (fingers folded, serpentines as T sections, resistor bodies eliminated, couplings under 0.1 fF grounded), and the coils are the lumped models outside it; signoff's status calls a netlist with any schematic in it (here the coils) the schematic. The noise figure is an estimate from .noise. 'Where' names the corner or mismatch sample of the worst value.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | From |
|---|---|---|---|---|---|---|---|---|
| Conversion gain, differential IF over available RF voltage | at least 12 | 15.509 | dB | slow_hot | 15.509 | 17.483 | met on the schematic | extracted core |
| DSB noise figure, estimate from .noise | at most 12 | 5.2333 | dB | slow_hot | 3.8754 | 5.2333 | met on the schematic | extracted core |
| Output common mode from reference, LO running, every mismatch sample | at most 40 | 7.9554 | mV | slow sample 9 | 0.08576 | 7.9554 | met on the schematic | extracted core |
| Conversion gain shift from the mismatch-free value, every mismatch sample | at most 1 | 0.30266 | dB | slow sample 10 | 0.0025987 | 0.30266 | met on the schematic | extracted core |
| LO at the IF output, differential, worst mismatch sample | at most -30 | -43.282 | dBm | slow sample 4 | -81.589 | -43.282 | met on the schematic | extracted core |
| IIP3, two-tone at 899.5 and 900.5 MHz, model | at least -15 | -8.8614 | dBm | slow | -8.8614 | -6.3973 | met on the schematic | model |
| Power from the supply, LO buffer included | at most 9 | 5.9292 | mW | typical | 5.9292 | 5.9292 | met on the schematic | extracted core |
| Differential S11 at 900 MHz | at most -10 | -11.021 | dB | slow_hot | -20.819 | -11.021 | met on the schematic (stretch) | extracted core |
| DSB noise figure estimate at typical | at most 9 | 4.4366 | dB | typical | 4.4366 | 4.4366 | met on the schematic (stretch) | extracted core |
| Conversion gain at the typical corner alone | at least 12 | 16.604 | dB | typical | 16.604 | 16.604 | met on the schematic | extracted core |
| Common-mode feedback loop phase margin | at least 45 | 53.337 | deg | slow | 53.337 | 68.219 | met on the schematic | extracted core |
| From supply ramp to LO buffer swinging and output common mode settled | at most 500 | 290 | ns | slow_hot | 197 | 290 | met on the schematic | extracted core |
| Model against transistors, conversion gain | at most 0.5 | 0.36945 | dB | fast | 0.001472 | 0.36945 | met on the schematic | model |
| Quad current per half over the two-tone peak signal current | at least 3 | 3.5032 |  | fast | 3.5032 | 5.2307 | met on the schematic | extracted core |
| Quad current per half over the two-tone peak signal current, operating point with the LO held | at least 3 | 3.4134 |  | fast | 3.4134 | 5.0302 | met on the schematic | extracted core |
| LO swing at the quad gates, share of the supply | at least 90 | 104.27 | % | fast | 104.27 | 107.91 | met on the schematic | extracted core |
| Saturation margin of transconductors and loads, minimum over the transient, mismatch-free | at least 0 | 151.95 | mV | slow_hot | 151.95 | 371.94 | met on the schematic | extracted core |
| Saturation margin of transconductors and loads, minimum over the transient, every mismatch sample | at least 0 | 168.49 | mV | slow sample 8 | 168.49 | 201.94 | met on the schematic | extracted core |
| N+ areas outside NWell with a part further than 20 um from a substrate tie (LU.b), drawn cells | at most 0 | 0 |  | typical | 0 | 0 | met | drawn GDS |
| Spaces below the wide-line rules of Metal1 to Metal5 and TopMetal2, drawn cells | at most 0 | 0 |  | typical | 0 | 0 | met | drawn GDS |
| Antenna rule violations of the kit's deck (Ant.a to Ant.i), every drawn cell | at most 0 | 0 |  | typical | 0 | 0 | met | drawn GDS |
<!-- end of results -->

Against the CI run of commit 97e6549 on the unreduced extraction, every figure of
the corners moved by less than 0.1 dB, 0.5 mV or 1 % of its value, except the
start-up time, which the start-up boost moved (274 to 290 ns worst, now at
slow_hot), and the power, which its replica adds 0.3 % to. The three mismatch rows
moved further (output common mode 6.48 to 7.96 mV, gain shift 0.74 to 0.30 dB,
LO at the IF -42.5 to -43.3 dBm), because the reduced netlist holds fewer
resistor devices in another order, so each fixed seed draws other samples. The
spread of each resistor is set by its area, which the T sections keep. After the
supply is up the IF common mode stays between 0.12 and 1.04 V at every corner
(cm_low_v and cm_high_v of the startup bench in the same run), where it fell to
about 0 V before (doc/failures.rst).

The IIP3 row is judged on the Verilog-A model, as the specification asks. The
transistor two-tones of make twotone (doc/twotone.rst) gave -5.6 dBm at typical
and -10.2 dBm at slow at -40 dBm a tone, also above -15 dBm. The model reads
2.2 dB under them at typical and 1.05 dB over them at slow, so the agreement
within 1 dB that the plan asks for is not met; it stands in signoff/pending.
Those two-tones ran on the three drawn cells of commit da5a025 and were not
rerun on the whole drawn core. The datasheet (doc/datasheet.md) is still
generated from the CI run of commit 1207446 and was not remade for the whole
core.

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
| make mc SEED=7 | the mismatch bench at slow, 16 samples drawn from the seed (SAMPLES=100 for the record in doc/mismatch.rst) |
| make budget | the error budget by block (doc/budget.rst) |
| make layout | draws the six blocks and cosira_core into build/gds |
| make netlists | Magic's extraction of every drawn cell, reduced (fingers folded, serpentines as T sections, resistor bodies eliminated, couplings under 0.1 fF grounded): the core's for the mixer benches, the blocks' for the model's block runs |
| make extract | DRC, LVS and the row of each drawn cell and of the core, then mixer, noise and match at CORNER on the extracted core |
| make blocks CORNER=... | the block benches (benches/blocks/cosira_blocks.toml) on the blocks' own extractions |
| make model | compiles the Verilog-A model (model/cosira.va) with OpenVAF into build/model |
| make twotone | transistor two-tones at typical and slow against the model's (doc/twotone.rst); too long for CI |
| make crossings | mixer and noise at the three crossings of doc/corners.rst |
| make datasheet | doc/datasheet.md and its plots from the last `signoff run` of signoff/cosira.toml and the records in doc/records |
| make check | what CI runs: the pytest cases, then `signoff run` on each configuration in signoff/, then signoff/pending; .ci/run then prints the CPU minutes of the whole run |

The project needs `signoff`, its sign-off command, together with ngspice, KLayout
(with its Python module), Magic, netgen, OpenVAF and the IHP SG13G2 kit under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list
(signoff/pending). No package named by the specification had to be replaced.

## Benches

Benches are under benches/. startup is a plain deck with a Python step after it.
mixer, mixer_mc, noise, match, cmfb_loop and quad_op are commands. mixer and mixer_mc run
the deck benches/mixer.sp with probes on every finger of the quad, the LO buffer,
the transconductors and the loads, found by the nets on their drain and source,
because the extracted cells rename their devices. mixer_mc runs it under the
sample's models and again under the same header with every mismatch section
renamed to its nominal one. The static benches first find an operating point with
the LO buffer pushed into each of its two states. Every deck starts its operating
point from nodesets near the running point, so Newton converges without gmin
stepping. Each bench `.include`s the top level (spice/cosira.spice);
signoff/cosira.toml lists the drawn core and the coil, and gives the core its
layout and reduced extraction (doc/layout.rst), so every row runs on one extraction of the whole
core. The extraction is flat, so the benches find each device's block by matching
its nets to the blocks' schematics (cosira_meas.netlist.block_map). rules measures
LU.b and the wide-metal spacing rules, and antenna runs the kit's antenna deck,
which signoff does not run, on the GDS of every drawn cell. Both run once, at typical, because no corner
changes the drawn geometry. quad_op reads the quad current of each half at the operating point with
the LO held in each state, over twice the RF current into the quad from .ac at the mixer bench's tone
and level. model fits the Verilog-A model to block runs at each corner, compares
its conversion gain with one transistor mixer run and runs its two-tone for the
IIP3 row (doc/model.rst). The measurement code is the package in
python/cosira_meas, with its tests in tests/.

The planted faults are patches in tests/faults/, applied by signoff to a copy of
the project.

| Fault | Where | Caught by |
|---|---|---|
| cmfb_swap | CMFB sense and reference inputs swapped where the core places the amplifier, in spice/cosira_core.spice and layout/core.py together | cmfb_phase_margin, which goes negative |
| quad_drains | drains of m1 and m2 crossed in layout/quad.py | lvs of cosira_quad |
| bias_slip | four fingers in place of three in the PMOS reference mirror, in spice/cosira_bias.spice and layout/bias.py together, which starves the quad | quad_current_op on the transistors at the operating point, and iip3 through the model's quad-current limit |

Each drawn cell has a configuration of kind analog (signoff/cosira_gm.toml,
cosira_quad, cosira_lobuf, cosira_load, cosira_cmfb, cosira_bias and
cosira_core) that runs DRC, LVS and one row of the cell alone on Magic's netlist
(benches/blocks/*_op.sp and lobuf_swing.sp).

The noise figure is an estimate from .noise with the LO held in each static
state, because ngspice has no periodic noise analysis and its devices are silent
in a transient.

## Documents

- doc/budget.rst: the budgets as the design stands, and the error budget by block.
- doc/corners.rst: the crossings of the supply, temperature and passive ranges.
- doc/layout.rst: the drawn cells, their checks and their extraction.
- doc/design_review.rst: the review findings and what covers each.
- doc/failures.rst: design failures met, with cause and fix.
- doc/model.rst: the Verilog-A model, its equations and how each parameter is fitted.
- doc/mismatch.rst: the 100-sample mismatch record at slow.
- doc/twotone.rst: the transistor two-tones against the model's.
- doc/datasheet.md: the datasheet, generated by doc/datasheet.py.
