Behavioural model
=================

model/cosira.va is a Verilog-A model of the whole mixer with the ports of the
top cell (vdd, vss, rf_p, rf_n, lo_in_p, lo_in_n, if_p, if_n, vcm_ref, iref).
OpenVAF compiles it (``make model``, into build/model/cosira.osdi), and
signoff/cosira.toml loads it into every simulation. It carries the signal path
only: no noise, no mismatch, no LO feedthrough, no supply current and no
start-up. Every parameter comes from block runs at the corner where the model
is used, so a set of values belongs to one corner.

Equations
---------

Each RF pin sees ``rin`` to ground. With ``v`` the pin voltage of a half, its
transconductor draws from node x

.. code-block:: text

   i_t = floor(iq + gm v + g3 v^3)        floor(a) = (a + sqrt(a^2 + (knee iq)^2)) / 2

so the total current through the quad never reverses, and near the quiescent
point the floor adds nothing that the two-tone can see (knee is 0.02). Node x
also carries ``gx (v_x - vx) + cx dv_x/dt``.

The LO steers each half's pair by ``s = tanh((v(lo_in_p) - v(lo_in_n)) / width)``.
The pair carries

.. code-block:: text

   i_pair = iq + (v_seen - v_cm) / rout + d / rsw + k2 d^2      d = vx - v_x
   v_seen = ((1 + s) v(if_a) + (1 - s) v(if_b)) / 2

from the IF nodes into node x, a share (1 + s) / 2 from the IF node that its
LO phase selects (if_a) and (1 - s) / 2 from the other. d is the rise of the
pair's source overdrive, and the pair's current follows it as a MOS does, with
``rsw`` and ``k2`` fitted to the quad alone (below d = -1/(2 k2 rsw) the current
is held). The square term sets most of the mixer's third-order intercept,
because the share of the RF current that reaches the quad rather than node x's
own admittance moves with the switches' conductance. ``rout`` is the on switch
seen from its drain, 1/gds. Near the crossing both switches of a half conduct and
join the IF nodes in series, ``(1 - s^2) / (2 rcross)`` a half, where
``1/rcross`` is a switch's drain conductance with both gates at the LO crossing.

Each IF node is fed by a load current ``iq + (v_cm - v_if) / rload`` with
``cload`` to ground, where ``v_cm = v(vcm_ref) + cm_offset``. A common-mode
conductance of 10 mS stands for the CMFB loop and holds the mean of the two IF
nodes at ``v_cm``. The LO pins carry ``clo`` each, and iref returns through
12 kohm.

Parameters
----------

The model bench (benches/model.py, a command bench of signoff/cosira.toml)
fits the parameters through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the drawn
cells are their extraction.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Block run
   * - gm, g3
     - transconductance and third-order coefficient, pin voltage to current
     - the whole core with the LO held in one state, two RF tones at 880 and
       920 MHz at -40 and -32 dBm a tone, an ammeter on each transconductor
       output; gm from the tones at -40 dBm, g3 from the products at 840 and
       960 MHz at -32 dBm, both after the output admittance is taken off
   * - iq, vx, cm_offset
     - quad current a half, node x voltage, IF common mode less vcm_ref
     - the same run, mean values
   * - gx, cx
     - node x's conductance and capacitance
     - the same run, a 5 uA test current into x at 1 GHz: the transconductor's
       output admittance, plus the wire between blocks and the quad's source
       capacitance from an .ac run of the quad alone in the same state
   * - rsw, k2
     - the pair's current against its source overdrive
     - the quad alone in the same state, its drains at the IF common mode, a
       DC sweep of the current out of x over 40 to 160% of iq, fitted with a
       square (numpy polyfit)
   * - rout
     - the on switch from its drain
     - the core run, gds of the kit model at the operating point
   * - rcross
     - a switch from its drain at the LO crossing
     - the quad alone with both gates at the crossing voltage of the
       commutation run and node x sinking iq, gds of the kit model
   * - rin
     - input resistance that gives the pin the same share of the source voltage
     - the same run
   * - width, clo
     - commutation width in LO volts, LO pin capacitance
     - the core with the RF source off and the LO running, 80 ns: the share of
       the quad current in each switch of a half fitted with tanh of the LO pin
       voltage over its delay (scipy), and the pin's share of the source voltage
   * - rload, cload
     - IF load a side
     - .ac of the loads, CMFB and bias at 100 MHz with each IF node sinking iq

Gain and two-tone
-----------------

The same bench runs one transistor mixer transient (the mixer bench's deck) and
the model in the same bench circuit, and prints gain_error_db, the absolute
difference of the two conversion gains. It then runs the model's two-tone at
899.5 and 900.5 MHz, at -40 and -35 dBm a tone, over a 2 us window, and prints
the intercept at each level (cosira_meas.twotone, the weaker fundamental and
the stronger product) and the slopes of the fundamentals and products between
the two levels. iip3_dbm is the lower of the two intercepts, because the
intercept must hold at both levels of the test. The model decks run at a
reltol of 1e-9, because at the mixer's 1e-6 the integration error of the LO
edges made products as large as the intermodulation (doc/failures.rst).

Results
-------

From ``signoff sim signoff/cosira.toml model --corner typical,slow,slow_hot,fast
--samples 0`` at commit 4f07726, on the extracted core (the drawn cells from
Magic's extraction with fingers folded, the rest schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - gm (mS)
     - g3 (A/V^3)
     - iq (mA)
     - rsw / rout / rcross (ohm)
     - k2 (mA/V^2)
     - width (V)
     - Gain, transistors / model (dB)
     - Error (dB)
     - IF impedance, transistors / model (ohm)
     - IIP3 at -40 / -35 dBm (dBm)
   * - typical
     - 43.1
     - -0.400
     - 0.644
     - 85 / 118 / 268
     - 23.3
     - 0.099
     - 16.43 / 16.20
     - 0.23
     - 524 / 509
     - -7.85 / -8.03
   * - slow
     - 40.7
     - -0.536
     - 0.657
     - 111 / 304 / 952
     - 26.7
     - 0.112
     - 17.45 / 17.64
     - 0.19
     - 648 / 660
     - -9.12 / -9.42
   * - slow_hot
     - 37.5
     - -0.475
     - 0.655
     - 123 / 239 / 539
     - 17.1
     - 0.162
     - 15.41 / 15.39
     - 0.02
     - 586 / 583
     - -6.67 / -6.81
   * - fast
     - 45.9
     - -0.327
     - 0.613
     - 56 / 66 / 136
     - 30.5
     - 0.072
     - 16.94 / 16.53
     - 0.41
     - 471 / 446
     - -7.77 / -7.95

The model meets the agreement row at every corner, with least margin at fast,
where it reads 0.41 dB low and its IF impedance 5% under the transistors'. The
products rise with a slope of 3.0 to 3.1 and the fundamentals with 0.99. The
lowest intercept, -9.4 dBm at slow, lies 5.6 dB above the specification's -15
dBm. The transistor two-tones of make twotone and their comparison with these
intercepts are in doc/twotone.rst. The four corners took 257 s of wall time,
with the four runs in parallel; one corner took about 4 CPU-minutes, within the
plan's 5.

The sweep's own products rise with a slope of 2.9 to 3.1 between -40 and -32 dBm
a tone, and g3 is taken at -32 dBm.

Under the bias-slip fault (tests/faults/bias_slip.patch) the quad keeps 37% of
its current at fast and 48% at typical, under the two-tone peak signal current
at -35 dBm a tone (about 0.4 mA), and the model's intercept at that level falls
far below -15 dBm. The faults check of signoff run records the result.
