Budgets
=======

The budgets below are those of the design as it now stands. Every figure named
here was printed by ``signoff sim signoff/cosira.toml BENCH --corner CORNER`` on
the schematic netlists, with the bench and corner given beside it, or by the
signoff run named in the README's table of results.

Power
-----

.. list-table::
   :header-rows: 1

   * - Part
     - Design current (typical, 1.2 V)
     - Note
   * - Transconductor, two halves
     - In 1.96 mA, Ip 1.33 mA (gm_block, typical); quad 0.64 mA per half (mixer, typical)
     - Only In is drawn from the supply through the quad and loads; Ip comes from vdd directly.
   * - LO buffer, both chains
     - 0.77 mA (lobuf_ma, mixer, typical)
     - Below the 1.5 mA allotted, because the quad gates draw less charge than 0.4 pF at full swing.
   * - CMFB amplifier, bias mirrors, iref
     - 0.27 mA
     - iref 50 uA, NMOS-to-PMOS reference 150 uA, tail reference 20 uA, CMFB tails 40 uA.

The measured total is power_mw of the mixer bench, against 9 mW at typical.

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
   * - Node x, minimum over the LO period
     - at least 0.40 V
     - x_min_v of the mixer bench
   * - LO crossing
     - at least v(x) + Vth + 50 mV
     - lo_cross_v of the mixer bench
   * - Saturation margin of transconductors and loads
     - 100 mV allotted, 0 mV limit
     - sat_margin_mv of mixer_mc, least over 16 samples

Gain
----

The input network uses Lg = 20 nH, Ls = 4.5 nH (NMOS) and 9 nH (PMOS), 3.6 pF
couplings and 0.8 pF across each gate. The transconductor block bench gives an
RF current into node x of 44.7 mS per volt of available source voltage at
typical with S11 of -25.6 dB (signoff sim gm_block, typical, x held at
vdd/2 - 80 mV), against the plan's 2.0 x 0.89 x 20 mS = 35.6 mS. The IF impedance
with the LO running is lower than planned (zif_ohm near 0.5 kohm at typical
against 0.75 kohm), so the conversion gain lands near the plan's 16.6 dB.

Noise
-----

The DSB noise figure is an estimate from .noise with the LO held in each static
state, by the formula of the architecture, with the switch noise taken from the
quad and load with both gates at the measured LO crossing, weighted by the share
of the period in which both switches of a half conduct. The IF impedance in the
formula is the static one from .ac, which is higher than the commutated one, so
the estimate leans low. The noise bench prints the share and both impedances.

Mismatch
--------

mixer_mc runs 16 samples at slow; its rows hold output common mode, gain shift,
LO feedthrough and the saturation margin in every sample.

CPU
---

A mixer transient (300 ns, 5 ps steps) takes about 42 s of one core at typical.
A mixer_mc sample runs two such transients.
