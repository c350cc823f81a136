Budgets
=======

The budgets below are those of the design as it now stands. Every figure named
here was printed by ``signoff sim signoff/cosira.toml BENCH --corner CORNER``
with the bench and corner given beside it, or by the run ``bash .ci/run`` on a
fresh clone of commit 38ae94b that the README's table of results names. Both
simulate the drawn cells from their folded extraction and the other blocks from
their schematics.

Power
-----

.. list-table::
   :header-rows: 1

   * - Part
     - Design current (typical, 1.2 V)
     - Note
   * - Transconductor, two halves
     - In 1.96 mA, Ip 1.33 mA (gm_block, typical); quad 0.64 mA per half (mixer, typical, CI run)
     - Only In is drawn from the supply through the quad and loads; Ip comes from vdd directly.
   * - LO buffer, both chains
     - 0.75 mA (lobuf_ma, mixer, typical, CI run)
     - Below the 1.5 mA allotted, because the quad gates draw less charge than 0.4 pF at full swing.
   * - CMFB amplifier, bias mirrors, iref
     - 0.27 mA
     - iref 50 uA, NMOS-to-PMOS reference 150 uA, tail reference 20 uA, CMFB tails 40 uA.

The measured total is power_mw of the mixer bench, 5.92 mW at typical in the CI
run, against 9 mW.

Transconductor bias
-------------------

The NMOS reference (1.5/0.2, one finger of the 40 in each NMOS transconductor)
carries iref. A 3 kohm rppd between its gate and drain holds the drain near
node x (0.46 V at typical, 0.52 V at slow, dref_v of gm_block) instead of at vgs. This moves In by
by under 3 % instead of 9 % at slow (a scratch sweep of the 1.5/0.2 mirror against its drain voltage). The PMOS reference (8/0.2) is fed
150 uA from a 4.5/0.2 NMOS copy, so In and Ip follow the same reference and the
quad current moves only by its own share when the reference does.

The quad current is not allotted per mismatch of the shared references. In the
16-sample mismatch run at slow it ranges over the values that mixer_mc prints
(iq_p_ma, iq_n_ma).

Headroom at slow (1.08 V, -20 C)
--------------------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Plan
     - Design
   * - Output common mode
     - 0.54 V
     - vcm_ref, held by the CMFB loop
   * - Quad switch on, VDS at 0.6 mA
     - at most 0.1 V
     - 97.9 mV (switch_drop of cosira_quad's configuration, CI run)
   * - Node x, minimum over the LO period
     - at least 0.40 V
     - 0.402 V (x_min_v of the mixer bench, CI run)
   * - LO crossing
     - at least v(x) + Vth + 50 mV
     - 1.00 V (lo_cross_v of the mixer bench, CI run)
   * - Saturation margin of transconductors and loads
     - 100 mV allotted, 0 mV limit
     - 183.9 mV, least over 16 samples (sat_margin_mv of mixer_mc, CI run);
       158.8 mV mismatch-free at slow_hot (mixer, CI run)

Gain
----

The input network uses Lg = 20 nH, Ls = 4.5 nH (NMOS) and 9 nH (PMOS), 3.6 pF
couplings and 0.8 pF across each gate. The transconductor block bench gives an
RF current into node x of 44.0 mS per volt of available source voltage at
typical with S11 of -24.1 dB (signoff sim gm_block, typical, x held at
vdd/2 - 80 mV, extracted transconductor), against the plan's
2.0 x 0.89 x 20 mS = 35.6 mS. The IF impedance with the LO running is lower than
planned (zif_ohm 524 ohm at typical in the CI run, against 0.75 kohm), so the
conversion gain lands at 16.4 dB, near the plan's 16.6 dB.

Noise
-----

The DSB noise figure is an estimate from .noise with the LO held in each static
state, by the formula of the architecture, with the switch noise taken from the
quad and load with both gates at the measured LO crossing, weighted by the share
of the period in which both switches of a half conduct. The IF impedance in the
formula is the static one from .ac. The estimate leans low, for the reasons that
the Cosira datasheet gives in its section Noise figure. The noise bench prints
the share and both impedances.

Mismatch
--------

mixer_mc runs 16 samples at slow; its rows hold output common mode, gain shift,
LO feedthrough and the saturation margin in every sample.

CPU
---

One mixer transient (160 ns, 5 ps steps, a window of 60 ns after 100 ns of
settling) at typical takes 34.5 CPU s on the reduced extraction of the whole core
(ngspice alone on the deck of ``signoff sim signoff/cosira.toml mixer --corner
typical --samples 0`` at commit 54f758e, on an idle machine). The same deck over
300 ns took 200 s on the unreduced extraction and 67 s on the reduced one
(doc/layout.rst). The plan allows 90 s. Cutting the run from 300 to 160 ns and
the window from five to three common periods moved the gain by under 0.001 dB
and the output common mode by under 0.002 mV at typical and slow, read from one
500 ns run at each corner with its data cut at each stop time. A step limit of
20 ps for the start-up run and of 5 or 10 ps for the model's two-tone saved no
time, because the local truncation error, not the limit, sets their steps.

The whole of ``bash .ci/run`` on a fresh clone of commit a9f1098 took 76.2 CPU
minutes (user 73.7, system 2.5) and 1031 s on 8 cores, against 283 CPU minutes and
2252 s at commit d35f738 (71.4 CPU minutes at commit 54f758e, before the start-up
boost, whose start-up runs settle later). In a run of ``signoff run signoff/cosira.toml -j 3``
at commit 9eda39f, timed by the files of each run, the spec check took about 51
CPU minutes: mixer_mc 18.8, model 12.7, startup 10.7, mixer 2.6, the static
benches 5.5 and the layout benches 0.5. Its faults took about 17, most of it the
model bench rerun at four corners under the bias slip. The seven analog
configurations took 3 CPU minutes together. A run pinned to two cores is not
recorded.

Error budget by block
---------------------

``make budget`` prints the table below. Gain and noise come from the budget bench at
typical on one mismatch-free run. LO at the IF, output common mode and gain shift come
from the budget_mc bench at slow, over four mismatch samples with the seeds that signoff
gives (1 to 4). The Run column names the corner or sample of each measured value.

Gain is split at node x and at the IF port. The transconductor's share is the
differential RF current into node x per volt available at 900 MHz, in dB re 1 mS,
taken from .ac with the LO held in each static state (the larger of the two). The
load's share is the IF impedance of the mixer transient's probe tones, in dB re
1 kohm. The quad's share is what remains of the measured conversion gain, so it holds
the commutation and the current lost at node x. The allotments are the factors of the
gain budget (2.0 x 0.89 x 20 mS, then 0.84 x 0.30, then 0.75 kohm).

Noise is the noise bench's F - 1, split by the block of each .noise device and
weighted as the noise bench weights it, so the shares add up to its figure. Coils are
one block. The gate bias resistors sit in cosira_gm, so the transconductor gets both
of their lines (1.2 + 0.2). The line for loads, sense resistors and CMFB amplifier
(0.8) is split into 0.6 for the load, 0.1 for the CMFB amplifier and 0.05 each for
the bias and LO buffer, which have no line of their own.

Each mismatch run sets mm_ok=0 on every kit device outside one block, and a reference
run sets it on every device. The shifts of common mode and gain are taken against that
reference. The row "no mismatch" is the reference's own common-mode error, against the
static error of the mismatch budget. The totals come from the sample itself with every
device mismatched. LO at the IF is allotted in power, half to the quad and halving from
there, so the shares add up to -36 dBm. The 12 mV of common-mode offset and the 0.3 dB
of gain shift are allotted linearly.

Note that mm_ok=0 does not give the nominal value on rsil and rppd. The kit's mismatch
section then sets each resistor one standard deviation off, the same way in every
sample. A run of sample 1 under the nominal header differs from the reference by under
0.001 dB in gain, 0.001 mV in common mode and 0.01 dB in LO at the IF, so the
reference stands in for the mismatch-free run.

.. list-table::
   :header-rows: 1

   * - Block
     - Quantity
     - Allotted
     - Measured
     - Status
     - Run
   * - gm
     - gain, dB
     - 31.03
     - 32.86
     - above plan
     - typical
   * - quad
     - gain, dB
     - -11.97
     - -10.82
     - above plan
     - typical
   * - load
     - gain, dB
     - -2.499
     - -5.609
     - below plan
     - typical
   * - coil
     - noise, F - 1
     - 0.3
     - 0.4202
     - over
     - typical
   * - gm
     - noise, F - 1
     - 1.4
     - 0.8597
     - within
     - typical
   * - quad
     - noise, F - 1
     - 0.7
     - 0.01321
     - within
     - typical
   * - load
     - noise, F - 1
     - 0.6
     - 0.3944
     - within
     - typical
   * - cmfb
     - noise, F - 1
     - 0.1
     - 2.242e-12
     - within
     - typical
   * - bias
     - noise, F - 1
     - 0.05
     - 2.805e-13
     - within
     - typical
   * - lobuf
     - noise, F - 1
     - 0.05
     - 2.572e-07
     - within
     - typical
   * - quad
     - LO at IF, dBm
     - -39
     - -79.53
     - within
     - slow sample 2
   * - lobuf
     - LO at IF, dBm
     - -42
     - -85.86
     - within
     - slow sample 3
   * - gm
     - LO at IF, dBm
     - -45
     - -56.94
     - within
     - slow sample 4
   * - load
     - LO at IF, dBm
     - -48
     - -88.51
     - within
     - slow sample 2
   * - cmfb
     - LO at IF, dBm
     - -51
     - -88.51
     - within
     - slow sample 2
   * - bias
     - LO at IF, dBm
     - -51
     - -88.5
     - within
     - slow sample 1
   * - cmfb
     - cm error, mV
     - 8
     - 3.877
     - within
     - slow sample 4
   * - load
     - cm error, mV
     - 2
     - 0.006208
     - within
     - slow sample 1
   * - bias
     - cm error, mV
     - 1
     - 0.4613
     - within
     - slow sample 4
   * - gm
     - cm error, mV
     - 0.5
     - 0.2618
     - within
     - slow sample 3
   * - quad
     - cm error, mV
     - 0.25
     - 0.007599
     - within
     - slow sample 1
   * - lobuf
     - cm error, mV
     - 0.25
     - 0.004371
     - within
     - slow sample 3
   * - no mismatch
     - cm error, mV
     - 10
     - 1.576
     - within
     - slow sample 1
   * - bias
     - gain shift, dB
     - 0.1
     - 0.1567
     - over
     - slow sample 4
   * - gm
     - gain shift, dB
     - 0.08
     - 0.06149
     - within
     - slow sample 2
   * - quad
     - gain shift, dB
     - 0.04
     - 0.02523
     - within
     - slow sample 1
   * - load
     - gain shift, dB
     - 0.04
     - 0.0002836
     - within
     - slow sample 3
   * - cmfb
     - gain shift, dB
     - 0.02
     - 0.08299
     - over
     - slow sample 4
   * - lobuf
     - gain shift, dB
     - 0.02
     - 0.0402
     - over
     - slow sample 3
   * - total
     - gain, dB
     - 16.56
     - 16.43
     - below plan
     - typical
   * - total
     - noise, F - 1
     - 3.2
     - 1.687
     - within
     - typical
   * - total
     - LO at IF, dBm
     - -35.98
     - -57.1
     - within
     - slow sample 4
   * - total
     - cm error, mV
     - 22
     - 4.661
     - within
     - slow sample 2
   * - total
     - gain shift, dB
     - 0.3
     - 0.2226
     - within
     - slow sample 2

The table came from these commands, on the folded extraction of the drawn cells and the
schematics of the others::

   signoff sim signoff/cosira.toml budget --corner typical --samples 0
   signoff sim signoff/cosira.toml budget_mc --corner slow --samples 4
   python3 benches/budget_table.py

The two benches were run from a copy of the configuration with both entries added
(benches/budget/cosira_budget.toml), whose folders are
build/signoff/cosira_budget.sim.budget and build/signoff/cosira_budget.sim.budget_mc.

The gain shift of the bias, CMFB and LO buffer is over its allotment while the total
is within it. The coil loss is over its allotment, which the transconductor's and the
quad's lower noise cover. LO at the IF comes mostly from the
transconductor's mismatch, and the quad's own share is more than 20 dB below it.
