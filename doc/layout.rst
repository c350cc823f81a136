Layout of the core
==================

The whole mixer core (cosira_core) is drawn from the kit's PCells by one
klayout.db script, ``$PYTHON_EXE layout/draw.py build/gds`` (``make layout``). Each
block has its own module (``layout/gm.py``, ``quad.py``, ``lobuf.py``, ``load.py``,
``cmfb.py``, ``bias.py``), and ``layout/core.py`` places the six cells and draws the
straps between them by coordinates taken from the placed cells' port labels, with
no router. Positions inside each cell come from the PCells' own shapes
(``Drawing.mos`` in ``layout/kit.py``), and every gate strap is drawn by one
function. The GDS goes to ``build/gds`` and is never committed. The coils stay
outside the core.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Placement
   * - cosira_gm
     - 185.1 x 101.6 um
     - Each half's Mn is two 30/0.2 devices and its Mp two 36/0.2 devices. Both
       rows read A B B A (p half, n half, n half, p half) with a tied-off dummy
       at each end, so the halves share one centroid. A ptap1 strip runs between
       the NMOS and PMOS rows. The couplings sit at the outer edges, the gate
       capacitors below the rows, and a dpantenna protects each gate net. x_p's
       two outer devices are joined by a metal5 bus over the x_n lane.
   * - cosira_quad
     - 26.2 x 18.1 um
     - Each 40/0.3 switch is two 20/0.3 units in two rows of four with a dummy
       unit at each row end, drains ABBA over BAAB.
   * - cosira_lobuf
     - 42.2 x 39.2 um
     - The p chain is one subcell, placed again mirrored about the horizontal
       centre line for the n chain, with the latch across the middle and the
       couplings at the outer (left) edge.
   * - cosira_load
     - 56.1 x 113.8 um
     - The two 300/2 loads as six rows of 5 um fingers in one NWell, if_p and
       if_n alternating with a dummy at each row end. The rsil sense resistors
       are two matched serpentines side by side.
   * - cosira_cmfb
     - 54.9 x 43.2 um
     - The pair interleaved ABBA ABBA between dummies, the tails interdigitated,
       the mirror a four-finger A B B A row. The start-up boost lies above the
       mirror (NMOS row on a tie strip, a channel, PMOS row under an n-tap);
       ctrl and vdd rise through it to their pads, and vss, cm and bias_tail
       come up to it in columns at the left edge.
   * - cosira_bias
     - 63.4 x 83.1 um
     - The iref mirrors (xmref, xmpsink, xmtsink) on one row with dummies, the
       PMOS diodes and mirrors side by side in one NWell, the kick and its
       sense beside them.
   * - cosira_core
     - 188.2 x 239.5 um
     - cosira_gm at the bottom, the quad above its centre line, the LO buffer to
       its left, the load above the quad, the bias cell to the right of the load
       and the CMFB amplifier above the bias. vdd and vss run on TopMetal2.

The core is 3.1 um wider than cosira_gm, because the bias cell is 63.4 um wide.

.. image:: cosira_core.png
.. image:: cosira_gm.png
.. image:: cosira_quad.png
.. image:: cosira_lobuf.png
.. image:: cosira_load.png
.. image:: cosira_cmfb.png
.. image:: cosira_bias.png

The pictures are made by ``$PYTHON_EXE layout/pictures.py build/gds doc`` with
the kit's layer properties, from the GDS of commit 97e6549, and those of
cosira_gm and cosira_core from the GDS of the commit that moved the x_p bus.

Symmetric nets
--------------

The straps of each pair are drawn to equal length (x 5.8 um, lo 47.0 um, if 5.5 um
from the quad to the load). The wiring capacitance of each net, the sum of the
wiring capacitors on it in Magic's extraction of cosira_core (``signoff extract
signoff/cosira_core.toml cosira_core`` after ``make netlists``), before and after
the x_p bus was moved over the x_n lane:

.. list-table::
   :header-rows: 1

   * - Pair
     - _p (fF)
     - _n (fF)
     - Difference
     - _p after (fF)
     - _n after (fF)
     - Difference after
   * - x
     - 46.3
     - 41.5
     - +11.6 %
     - 42.9
     - 42.7
     - +0.3 %
   * - lo
     - 34.3
     - 35.3
     - -2.8 %
     - 34.3
     - 35.3
     - -2.8 %
   * - if
     - 85.5
     - 85.2
     - +0.3 %
     - 85.5
     - 85.2
     - +0.3 %
   * - in
     - 32.4
     - 33.0
     - -1.8 %
     - 32.4
     - 33.0
     - -1.8 %

In A B B A the p half's two devices sit at opposite ends of each row, so x_p
needs a bus across the n half that x_n does not. That bus used to run above the
well tie, reached by a metal2 riser through each a|b gap, and loaded x_p alone
with vdd, vss and sp_n: cosira_gm's own extraction gave x_p 30.8 fF against x_n
26.1 fF. The bus is now metal5 over the x_n lane, where most of its load is
coupling to x_n, which counts on both sides. x_p rises from it on metal5 and x_n
on metal2, because metal5 couples less to the rows, and the x_n lane reaches 1 um
further down over the middle tie, which balances the bus's fringe to the
substrate. cosira_gm's own extraction now gives x_p 27.5 fF against x_n 27.4 fF,
and the core's x total fell from 87.8 fF to 85.6 fF. x_p and x_n couple to each
other by 1.9 fF in the core, against 1.2 fF before.

Checks
------

Each drawn cell and the core has a configuration of kind analog
(``signoff/cosira_gm.toml`` and its six siblings) that runs the kit's KLayout DRC
deck, Magic's extraction matched by netgen (LVS; the core against the leaf
schematics, flat), and one row on the cell alone at the four locked corners on
its extracted netlist. The figures below are from ``signoff run
signoff/CELL.toml -j 2`` on each cell's sources as committed in 97e6549, each
ending in SIGNOFF PASS with zero DRC errors and an LVS match; the cosira_cmfb
and cosira_bias rows are from the same runs on the commit that added the
start-up boost and removed the PMOS hold.

.. list-table::
   :header-rows: 1

   * - Cell
     - Row and bound
     - typical
     - slow
     - slow_hot
     - fast
   * - cosira_gm
     - quad_current, In less Ip per half with node x held, at least 0.42 mA
     - 0.679
     - 0.612
     - 0.633
     - 0.721
   * - cosira_quad
     - switch_drop of a switch on at 0.6 mA, at most 100 mV
     - 58.6
     - 97.9
     - 97.9
     - 36.1
   * - cosira_lobuf
     - lo_swing into the quad gates, share of the supply, at least 90 %
     - 104.9
     - 107.6
     - 106.0
     - 104.1
   * - cosira_load
     - if_impedance, the load's own differential impedance at 100 MHz, at
       least 4.4 kohm (it may cost the IF at most 1 dB)
     - 5.38
     - 5.08
     - 5.07
     - 5.65
   * - cosira_cmfb
     - static_error at which the loads carry 0.6 mA, at most 10 mV
     - 0.021
     - 0.565
     - 0.735
     - 0.328
   * - cosira_bias
     - startup_current left in the kick at the operating point, at most
       0.05 uA
     - 3.9e-5
     - 2.6e-7
     - 1.3e-4
     - 2.2e-5
   * - cosira_core
     - output_cm at the core's operating point with the LO held, at most 40 mV
     - 1.37
     - 2.87
     - 4.96
     - 0.31

The switch drop at slow is close to its bound, because the output common mode of
0.54 V leaves the switch a gate drive of only 0.64 V there.

The specification's own measure of LU.b and of the wide-metal spacing rules is
``benches/rules.py`` (package code in ``python/cosira_meas/rules.py``), run as the
bench rules of ``signoff/cosira.toml`` on the GDS of every drawn cell and the core. It counts every
merged N+ area outside an NWell with any part further than 20 um from a substrate
tie, and every space below 0.22 um beside Metal1 wider than 0.3 um, below 0.24 um
beside Metal2 to Metal5 wider than 0.39 um (both over a run above 1 um), below
0.6 um where width and run pass 10 um, and below 5 um beside TopMetal2 wider than
5 um over a run above 50 um. Note that it also compares two wide lines with each
other and asks that every part of an N+ area be in reach of a tie. Test geometry
drawn outside the project showed that the kit's deck checks neither, so the two
can disagree on other layouts. On every drawn cell and the core both find no violation.

signoff runs no antenna rules. ``benches/antenna.py``, the bench antenna of
``signoff/cosira.toml``, runs the kit's own antenna deck (``run_drc.py
--antenna_only``) on every drawn cell and the core and counts the items of each
report. Before the gate diodes, cosira_gm alone gave 194 items (Ant.b on Metal5,
TopMetal1 and TopMetal2).

Extraction
----------

``make netlists`` runs ``signoff extract`` on each cell's analog configuration,
which writes Magic's netlist (capacitance only) to ``build/extracted``, and then
``python3 -m cosira_meas.parasitics`` reduces it into ``build/folded``. The reduced
netlist of cosira_core is its ``extracted`` view in ``signoff/cosira.toml``, so every
bench of the specification's rows simulates the one extraction of the whole core. It
is flat, and names each block's own nets ``<instance>_<net>`` (``xlobuf_latch_p``).
The blocks' own reduced netlists serve the model's block runs. The analog
configurations of the cells simulate Magic's netlist as written.

The reduction takes four steps.

- Fingers that share all four nets, model and length are folded into one device.
  Their widths and junction areas add, and each finger's drain and source areas stay
  on the net they belong to.
- Each sense serpentine, which Magic writes as 30 rsil segments joined by Metal1, becomes
  a T section of two devices of half its length. Every capacitor on a joint between
  segments moves to the middle net, so the serpentine's own capacitance stays off if
  and cm.
- Each resistor body, which Magic writes as a net of its own that only capacitors and a
  1e15 ohm tie reach, is eliminated exactly. Its capacitors to the other nets are
  replaced by the series combinations between them.
- Every coupling capacitor under 0.1 fF is moved to vss at both ends (to vdd in the load
  cell, which has no vss), so each net keeps its load.

The floating bodies were the cost. With them, the mixer transient (300 ns at typical)
took 200 s of one core, and with them eliminated 67 s, where grounding the
couplings under 1 fF or under 10 fF as well changed the time by less than the spread
between runs. These times are from ``signoff sim signoff/cosira.toml mixer --corner
typical --samples 0`` on commit 5588984's extraction with the reduction's steps
applied by hand, several runs sharing the machine. The core's 959 capacitors become
229 (commit 54f758e), and no net of the pair table below moves by more than 0.06 %. The
reduced netlist still matches the schematic in signoff's netgen run.
