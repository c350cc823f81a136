Layout of the core
==================

The transconductor (cosira_gm), the switching quad (cosira_quad) and the CMFB
amplifier (cosira_cmfb) are drawn from the kit's PCells by one klayout.db script,
``$PYTHON_EXE layout/draw.py build/gds`` (``make layout``). It places static
copies of the nmos, pmos, cmim, rppd, ptap1 and ntap1 PCells and draws every
strap, bus and via by coordinates computed in ``layout/gm.py``, ``layout/quad.py``
and ``layout/cmfb.py``, with the few shared steps in ``layout/kit.py``. The GDS
goes to ``build/gds`` and is never committed. The load, bias, LO buffer and coils
stay schematic.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Placement
     - Port metal
   * - cosira_quad
     - 26 x 18 um
     - Each 40/0.3 switch is two 20/0.3 units of four 5 um fingers, in two rows
       of four with a dummy unit at each row end. The top row holds m1 m2 m3 m4
       and the bottom row m2 m1 m4 m3, so the drains read ABBA over BAAB
       (if_p if_n if_n if_p) and each half's pair forms a cross-coupled 2 x 2
       with one centroid. ptap1 strips run above, between and below the rows.
     - x, if and lo on Metal3 columns placed symmetrically about the centre,
       vss on Metal1
   * - cosira_cmfb
     - 55 x 26 um
     - The input pair as four 12/2 units each, interleaved ABBA ABBA between two
       dummies. The two tails as one 10-finger row whose drains read tail_p
       tail_n tail_n tail_p, with a dummy finger at each end. The rppd lies
       between the tails and the pair, the PMOS mirror sits in one NWell with
       its ntap1, and two ptap1 strips tie the substrate.
     - ctrl on Metal3, cm, vref, bias_tail and vdd on Metal2, vss on Metal1
   * - cosira_gm
     - 171 x 102 um
     - Both halves are one cell placed twice, mirrored about the vertical axis.
       Each half holds its 49 um couplings at the outer edge, the rppd gate feeds
       beside the gate stacks, the NMOS (40 fingers) and PMOS (37 fingers) rows
       one above the other around the x bus, and the 23 um gate capacitors
       outside them. The source buses (sn, sp) are 3.5 um wide on Metal2 to
       Metal5. A ptap1 strip and an ntap1 strip inside a drawn NWell are shared
       by both halves.
     - in_p and in_n on TopMetal1, x, sn, sp and the bias buses on Metal2 or
       Metal3, vdd and vss on Metal1

.. image:: cosira_gm.png
.. image:: cosira_quad.png
.. image:: cosira_cmfb.png

The pictures are made by ``$PYTHON_EXE layout/pictures.py build/gds doc`` from
the GDS of the same commit, with the kit's layer properties.

Checks
------

Each drawn cell has a configuration of kind analog (``signoff/cosira_gm.toml``,
``signoff/cosira_quad.toml``, ``signoff/cosira_cmfb.toml``) that runs the kit's
KLayout DRC deck, Magic's extraction matched by netgen (LVS), and one
operating-point row on the cell alone at the four locked corners on its
extracted netlist.

.. list-table::
   :header-rows: 1

   * - Cell
     - Row
     - Bound
     - Reason for the bound
   * - cosira_quad
     - switch_drop, the drop of a switch that is on and carries 0.6 mA
     - at most 100 mV
     - the headroom budget of the architecture gives the switch 0.1 V
   * - cosira_cmfb
     - static_error, the common-mode input error at which the amplifier drives
       the 300/2 loads to 0.6 mA
     - at most 10 mV
     - the mismatch budget gives the amplifier 10 mV of static error
   * - cosira_gm
     - quad_current, In less Ip per half with node x held
     - at least 0.42 mA
     - three times the two-tone peak signal current of 0.14 mA

The run ``bash .ci/run`` on a fresh clone of commit 38ae94b gave zero DRC
violations and an LVS match on each cell, and these rows on Magic's netlists.

.. list-table::
   :header-rows: 1

   * - Row
     - typical
     - slow
     - slow_hot
     - fast
   * - switch_drop (mV)
     - 58.6
     - 97.9
     - 97.9
     - 36.1
   * - static_error (mV)
     - 0.21
     - 0.41
     - 0.35
     - 0.50
   * - quad_current (mA)
     - 0.645
     - 0.579
     - 0.599
     - 0.687

The switch drop at slow is close to its bound, because the output common mode of
0.54 V leaves the switch a gate drive of only 0.64 V there. Areas are 17394 um2
(cosira_gm), 471 um2 (cosira_quad) and 1413 um2 (cosira_cmfb), and pex finds
about 350 fF, 52 fF and 101 fF of wiring capacitance in them.

The specification's own measure of LU.b and of the wide-metal spacing rules is
``benches/rules.py`` (package code in ``python/cosira_meas/rules.py``), run as the
bench rules of ``signoff/cosira.toml`` on the three GDS files. It counts every
merged N+ area outside an NWell with any part further than 20 um from a substrate
tie, and every space below 0.22 um beside Metal1 wider than 0.3 um, below 0.24 um
beside Metal2 to Metal5 wider than 0.39 um (both over a run above 1 um), below
0.6 um where width and run pass 10 um, and below 5 um beside TopMetal2 wider than
5 um over a run above 50 um. Note that it also compares two wide lines with each
other and asks that every part of an N+ area be in reach of a tie. Test geometry
drawn outside the project showed that the kit's deck checks neither, so the two
can disagree on other layouts. On the three cells both find no violation.

Extraction
----------

``make netlists`` runs ``signoff extract`` on each cell's analog configuration,
which writes Magic's netlist (capacitance only) to ``build/extracted``, and then
``python3 -m cosira_meas.fingers`` folds the fingers of each device into one
instance in ``build/folded``. The folded netlists are the ``extracted`` views of
the drawn cells in ``signoff/cosira.toml``, so every mixer bench simulates them.
The folding adds the widths and junction areas of fingers that share all four
nets, model and length, keeps every wiring capacitor, and keeps each finger's
drain and source areas on the net they belong to. The analog configurations of
the cells simulate Magic's netlist as written.
