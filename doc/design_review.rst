Design review
=============

The findings of the architecture review, and the cases of a second review of the
plan, with the fix taken and the test or run that covers each one.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The AC-coupled, self-biased LO buffer sits near vdd/2 in ``.op``, so
       static benches would measure a state that never occurs.
     - blocks
     - A weak cross-coupled inverter pair gives the buffer two stable states.
       Static benches push the latch into a state for a first operating point
       and then hold it with a ``.nodeset`` on every node.
     - noise, match and cmfb_loop print v(lo_p), v(lo_n) and v(x_p) for both
       states and exit non-zero unless one phase is above 0.9 vdd, the other
       below 0.1 vdd, and x is within 20 mV of its mean in a 60 ns run with the
       LO running.
   * - R2
     - ro and C_x at node x shunt part of the RF current, and the commutated
       node x loads the IF.
     - blocks
     - Transconductors at L = 0.2 um, node x kept small. The model carries
       node x's conductance and capacitance, fitted with the quad and loads
       attached (doc/model.rst).
     - mixer prints the IF impedance with the LO running (zif_ohm, from probe
       tones at 50 and 150 MHz); conversion_gain at slow_hot on the extracted
       core; model_agreement at every corner (the model bench prints the
       model's and the transistors' IF impedance beside the gains).
   * - R3
     - LO phases crossing at vdd/2 leave both switches of a half off for about
       70 ps per edge.
     - margin
     - Skewed final inverters put the crossing at 1.00 V at slow, 0.60 V above the least node-x voltage (lo_cross_v and x_min_v of the mixer, CI run of commit 38ae94b, extracted core).
     - mixer prints lo_cross_v and x_min_v; the saturation margin in mixer_mc is
       a minimum over the settled transient.
   * - R4
     - At slow a switch cannot carry current back from x, so the RF current
       clips at the quad current.
     - blocks
     - Quad current of 0.61 to 0.66 mA per half over the corners (iq_p_ma of the mixer, CI run of commit 38ae94b, extracted core).
     - mixer prints the quad current per half, and the project's quad_current
       row holds it at three times the two-tone peak signal current at every
       corner. The model floors each half's current at the fitted quad current,
       and the bias-slip fault fails iip3 through it. make twotone runs the
       transistor two-tones at typical and slow (doc/twotone.rst).
   * - R5
     - DIBL moves the mirrored NMOS current when the reference drain sits at
       vgs rather than at node x.
     - margin
     - The reference drain is held near node x by an rppd drop (dref_v of
       signoff sim gm_block: 0.46 V at typical, 0.52 V at slow, against x_min_v
       of 0.40 V at slow and 0.51 V at typical in the mixer bench).
     - quad current per half printed at every corner and held by quad_current.
   * - R6
     - The LO buffer budget was too small for the quad gates.
     - margin
     - Buffer budget 1.5 mA; the buffer draws 0.63 to 0.89 mA (lobuf_ma of the mixer, CI run of commit 38ae94b, extracted core).
     - mixer prints lobuf_ma beside power_mw.
   * - R7
     - A probe by device name fails on a renumbered extracted netlist.
     - blocks
     - mixer and mixer_mc find each transconductor, load and switch by the nets
       on its drain and source, and fail unless each pattern matches at least
       one device.
     - mixer_mc with 16 samples at slow on the extracted core in CI. Both
       mixer benches now match every finger on the two nets in either order,
       because Magic writes each finger apart and exchanges drain and source
       on about half of them (tests/test_netlist.py).
   * - R8
     - An unrenamed mismatch section makes the nominal run repeat the sample.
     - blocks
     - mixer_mc writes the nominal header by renaming every mismatch section
       and fails unless none is left and the text changed.
     - pytest (tests/test_header.py): an unchanged header fails, two seeds give
       different samples and the same nominal text but for the seed.
   * - R9
     - Fault reruns of 32 transients push a two-core CI run past its time.
     - time
     - The CMFB swap is aimed at cmfb_phase_margin alone and the bias slip at
       quad_current_op, both static benches of seconds. Only the bias slip's
       model row reruns a long bench (the model at four corners).
     - the faults check of signoff run, and the CPU minutes that .ci/run prints
       last. A whole CI run pinned to two cores is not recorded.
   * - R10
     - A fault inside a drawn block changes nothing simulated.
     - blocks
     - Faults go outside drawn schematics: the CMFB swap in the top level, the
       crossed quad drains in the layout script, the mirror slip in
       cosira_bias.
     - the faults check of signoff run on signoff/cosira.toml (CMFB swap,
       cmfb_phase_margin; bias slip, iip3) and signoff/cosira_quad.toml
       (crossed drains, lvs).
   * - Second review, case 1
     - A signed common-mode error of -55 mV passes a lone maximum of 40 mV, and
       so would a model gain error of -2 dB.
     - blocks
     - mixer and mixer_mc print cm_error_mv as an absolute value, and the model
       bench prints gain_error_db as the absolute difference of the two gains.
     - pytest (tests/test_mixer.py) checks a 55 mV error above and below the
       reference; the model bench's gain_error_db is abs() of the model gain
       less the transistor gain (benches/model.py).


Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Every mixer, noise and slow-corner run started with a failed Newton
       operating point and gmin stepping, some with a singular matrix at bias_n.
     - margin
     - Nodesets near the running point in every deck (doc/failures.rst).
     - the logs of every bench hold no gmin stepping (signoff sim of mixer,
       noise, match and cmfb_loop).
   * - The wire loads of cosira_gm (cwx, cwin) vanish once it is drawn.
     - margin
     - Moved to the top level with the other wires between blocks. Drawn
       blocks hold kit devices only.
     - lvs of the three drawn cells.
   * - The mixer bench read the quad and LO buffer currents by device name.
     - blocks
     - The mixer bench is a command that finds the devices by their nets and
       fails unless each pattern matches (doc/failures.rst).
     - mixer on the extracted core in CI.
   * - benches/noise.sp was used by no bench.
     - time
     - Removed. The noise bench writes its decks itself.
     - none needed.
   * - A newcomer could not get from clone to results with make sim and make
       check alone.
     - time
     - Every make target that simulates installs the Python packages first and
       draws and extracts the core.
     - .ci/run calls make check only.
   * - The pending list had no row for the crossings, and a crashing fault
       bench catches nothing.
     - blocks
     - The crossings are run and recorded in doc/corners.rst. The CMFB swap
       prints a negative phase margin (doc/failures.rst).
     - the faults check of signoff run.


Review of the model
-------------------

The model, its bench and the bias-slip fault were reviewed against the
specification and the plan by a reviewer with no part in them, who reran the
bench's decks and transistor two-tones at fast with and without the fault.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The model's IIP3 was 12.8 dB above the transistors' at slow (+2.7
       against -10.2 dBm), because its only third-order term was the
       transconductor's own.
     - blocks
     - The pair's current follows its source overdrive with a square term
       fitted to a DC sweep of the quad alone (doc/failures.rst). The model now
       reads -9.3 dBm at slow. At typical it reads 2 dB under the transistors,
       and at fast, where the transistors gave +2.8 dBm in the reviewer's run,
       about 10 dB under them, so the model is pessimistic there.
     - make twotone at typical and slow (doc/twotone.rst); the agreement within
       1 dB that the plan asks for is met at slow only, and is written down
       there as unmet at typical.
   * - Under the bias-slip fault the row fails only through the model's floor at
       -35 dBm a tone (IM3 slopes near 10), while the transistors at fast still
       give -3.8 dBm at -40 dBm, because at fast a switch can carry current
       back from x into the IF node.
     - blocks
     - Not taken in full. The slip lowers the transistors' IIP3 by about 7 dB
       at fast and the model takes it up through its floor, which is the plan's
       model of the quad current. iip3_dbm takes the lower intercept of the two
       levels and the bench prints both slopes beside it. Under the fault the
       project's quad_current row read about 1.2 against its 3 in the
       reviewer's run, but the fault entry reruns iip3 alone.
     - the faults check of signoff run (bias slip, iip3).
   * - The transconductor sweep's window held a drift skirt above the products
       at -40 dBm, so its product slope read 2.2 to 2.5.
     - margin
     - The sweep settles 60 ns before its window. The slope now reads 2.9 to
       3.1.
     - the model bench prints sweep_product_slope at every corner.
   * - The crossing term used the fully-on drain conductance, 2.3 times the
       one at the crossing, which left the gain 0.07 dB from its limit.
     - margin
     - The bench reads the switches' gds with both gates at the measured LO
       crossing and the model uses it there (rcross).
     - model_agreement at every corner.
   * - rsw from gm + gds left out gmb; the 1 GHz probe is a fifth-order product
       of the sweep tones whose own products land on the product bins.
     - cosmetic
     - rsw comes from the DC sweep of the quad; the probe is at 1.04 GHz.
     - the model bench's printed fits.
   * - The slopes test passed with the worst pick of slopes() swapped.
     - cosmetic
     - A case where the weaker tone changes side between the levels.
     - tests/test_twotone.py.


Review of the drawn cells and the whole core
--------------------------------------------

A layout review of the three drawn cells, and the plan's section on the whole
core drawn, gave the findings below. S1 is the start-up finding of the plan's
review table.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The kit's antenna deck reported Ant.b on every gate finger of
       cosira_gm (194 items): each coupling MIM puts about 2540 um2 of Metal5
       on about 12 um2 of gate. signoff runs no antenna rules.
     - blocks
     - A minimum dpantenna (p+ in an n-well on vdd) on each of the four gate
       nets, in the schematic and the layout, reverse biased with the gates 0.5
       to 0.9 V below vdd. The bias cell's sense gate under its replica MIM got
       one too. The n+ dantenna stalled the start-up transient (doc/failures.rst).
     - the antenna row at zero: benches/antenna.py runs the kit's deck on
       every drawn cell and the core.
   * - The gm halves were mirrored, not common-centroid (NMOS centroids 28.5 um
       apart, PMOS 30.2 um), with no dummies, and the quad current is In less
       Ip.
     - margin
     - Each device split in two, both rows placed A B B A with a tied-off dummy
       at each end. Mp is two 18-finger devices of 2 um (72 um a half, Ip
       about 2.7 % lower).
     - lvs of cosira_gm; doc/layout.rst gives the placement.
   * - No substrate tie between the gm's NMOS and PMOS rows.
     - margin
     - A ptap strip between the rows.
     - drc and the project's LU.b row on every drawn cell.
   * - About 270 bare decimal numbers in the layout scripts, one gate strap
       written four times.
     - cosmetic
     - Positions from the placed PCells' own shapes (Drawing.mos), one strap
       function (Drawing.gate_strap), a short reason for each constant left.
     - none needed.
   * - S1. The start-up bench compared the common mode with its own final
       mean, so a latched loop passed, and the transconductor currents came up
       in the wrong order (431 ns at slow).
     - margin
     - The post fails unless the settled common mode lies within 40 mV of
       vcm_ref. A start-up kick on the NMOS reference, a hold on the PMOS
       reference released by a replica of the gate feed, a tail chain of the
       CMFB's own and 40 uA tails (doc/failures.rst).
     - startup at every corner, which prints the lowest and highest common
       mode after the supply reaches 90 %. The hold was later replaced by a
       start-up boost in the CMFB amplifier (doc/failures.rst).
   * - benches/noise.py typed out its own copy of the top-level wiring for the
       switch noise in transition, without the wire capacitors.
     - blocks
     - The transition run places the same top level as every other bench and
       holds the two LO phases at the crossing voltage.
     - noise at every corner on the extracted core.
   * - python/cosira_meas/mixer.py read the quad current at 900 MHz and the LO
       at the IF at 1 GHz as fixed numbers.
     - cosmetic
     - The tones come from the mixer deck's .param line, and the window is the
       common period of all of them.
     - tests/test_mixer.py: a bench that moves the RF or the LO fails.
   * - The wires between blocks were estimates (cw* in the top level).
     - blocks
     - The six blocks are drawn and placed in cosira_core with straps of equal
       length for x, lo and if; every row runs on its one extraction.
     - lvs of cosira_core; doc/layout.rst gives the capacitance of each pair.
   * - The datasheet called the noise estimate pessimistic, and its tables did
       not say that they predate the whole drawn core.
     - cosmetic
     - Words only: why the estimate reads low, and each table's source run.
     - none; read in the datasheet.

Cost of proof
-------------

The plan's review of the LNA and the front end found that the cost of proof
would not fit a CI machine of two cores once the I/Q pair and the front end add
their transients (L5). The other findings of that review (L1 to L4) belong to
the LNA, which is not built yet and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - L5. One mixer transient on the whole extracted core took 209 CPU s, and
       the whole CI 283 CPU minutes, so a front end of 600 ns and four more
       corners would not land on two cores in 120 minutes.
     - time
     - The core's extraction is reduced (doc/layout.rst), the mixer window is
       60 ns after 100 ns of settling, and each fault reruns its shortest
       bench. .ci/run prints the CPU minutes of the whole run.
     - the last line of .ci/run, held at 80 CPU minutes for the mixer.

