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
     - The CMFB swap is aimed at cmfb_phase_margin alone (four short reruns),
       because the startup bench still settles under it.
     - the faults check of signoff run. A whole CI run pinned to two cores is
       not recorded.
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
