Crossing corners
================

The four locked corners pair each process end with one supply, one temperature
and one set of passives. The specification's ranges also allow the pairings that
none of them covers, so each block's shortest bench, the operating-point benches
of the drawn cells and the start-up bench were run once, outside CI, at three
more corners. fast_hot_low joins fast devices with the low supply and the hot
end, which no locked corner combines. slow_bcs and fast_wcs keep the devices,
supply and temperature of the slow and fast corners and move the passives to
the other end.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors, capacitors, HBT
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - slow_bcs
     - ss
     - 1.08 V
     - -20 C
     - bcs
   * - fast_wcs
     - ff
     - 1.32 V
     - -20 C
     - wcs

The corners are defined in benches/crossings/cosira_crossings.toml, which
includes signoff/cosira.toml, and in cosira_gm_crossings.toml,
cosira_quad_crossings.toml and cosira_cmfb_crossings.toml beside it, which
include the cell configurations. Each bench was run once with all three corners
named in its command, and each corner is a run of its own, so ``--corner NAME``
repeats one of them. The benches of cosira_crossings.toml simulate the folded
extractions of the drawn cells (build/folded) and the schematics of the rest.
The operating-point benches of the cell configurations simulate signoff's own
extraction of build/gds, as their CI runs do. Both are the core and benches of
commit 44b2237. Lines marked as locked corners come from the same commands with
``--corner typical,slow,slow_hot,fast``, for comparison.

Transconductor and bias
-----------------------

``signoff sim benches/crossings/cosira_crossings.toml gm_block --corner fast_hot_low,slow_bcs,fast_wcs --samples 0 -j 2``

The quad current is the current of the source that holds node x at vdd/2 - 80
mV, and gm_eff is the differential current at x over the available RF voltage at
900 MHz. In and Ip are the currents of the source coils.

.. list-table::
   :header-rows: 1

   * - Corner
     - In (mA)
     - Ip (mA)
     - Quad (mA)
     - dref (V)
     - bias_n (V)
     - bias_p (V)
     - bias_tail (V)
     - S11 (dB)
     - gm_eff (mS)
   * - fast_hot_low
     - 1.973
     - 1.351
     - 0.622
     - 0.405
     - 0.537
     - 0.452
     - 0.275
     - -24.3
     - 43.96
   * - slow_bcs
     - 1.836
     - 1.160
     - 0.677
     - 0.548
     - 0.677
     - 0.339
     - 0.382
     - -22.3
     - 46.27
   * - fast_wcs
     - 2.051
     - 1.476
     - 0.575
     - 0.411
     - 0.569
     - 0.654
     - 0.320
     - -16.9
     - 45.31

``signoff sim benches/crossings/cosira_gm_crossings.toml gm_op --corner fast_hot_low,slow_bcs,fast_wcs --samples 0 -j 2``

.. list-table::
   :header-rows: 1

   * - Corner
     - NMOS (mA)
     - PMOS (mA)
     - Quad current (mA)
     - Row quad_current, at least 0.42 mA
   * - fast_hot_low
     - 1.973
     - 1.320
     - 0.653
     - met
   * - slow_bcs
     - 1.836
     - 1.278
     - 0.558
     - met (worst)
   * - fast_wcs
     - 2.051
     - 1.337
     - 0.713
     - met
   * - slow, locked
     - 1.856
     - 1.278
     - 0.579
     - met

Quad
----

``signoff sim benches/crossings/cosira_quad_crossings.toml quad_op --corner fast_hot_low,slow_bcs,fast_wcs --samples 0 -j 2``

.. list-table::
   :header-rows: 1

   * - Corner
     - Switch drop (mV)
     - Node x (V)
     - Row switch_drop, at most 100 mV
   * - fast_hot_low
     - 63.65
     - 0.476
     - met
   * - slow_bcs
     - 97.88
     - 0.442
     - met (worst)
   * - fast_wcs
     - 36.07
     - 0.624
     - met
   * - slow, locked
     - 97.88
     - 0.442
     - met

Loads and CMFB
--------------

``signoff sim benches/crossings/cosira_crossings.toml load_block --corner fast_hot_low,slow_bcs,fast_wcs --samples 0 -j 2``

The figures are means or minima over the last 50 LO periods of a 300 ns
transient.

.. list-table::
   :header-rows: 1

   * - Corner
     - CM error (mV)
     - Load current (mA)
     - Load saturation margin (mV)
     - CMFB tail (V)
     - ctrl (V)
   * - fast_hot_low
     - 0.110
     - 0.620
     - 232
     - 0.314
     - 0.477
   * - slow_bcs
     - 0.091
     - 0.571
     - 288
     - 0.195
     - 0.385
   * - fast_wcs
     - 0.134
     - 0.659
     - 400
     - 0.374
     - 0.704

``signoff sim benches/crossings/cosira_crossings.toml cmfb_block --corner fast_hot_low,slow_bcs,fast_wcs --samples 0 -j 2``

.. list-table::
   :header-rows: 1

   * - Corner
     - cm (V)
     - ctrl (V)
     - Tail (V)
     - Loop gain (dB)
     - Amplifier gain (dB)
     - Unity gain (MHz)
     - Phase margin (deg)
   * - fast_hot_low
     - 0.540
     - 0.476
     - 0.314
     - 33.9
     - 23.5
     - 5.53
     - 75.7
   * - slow_bcs
     - 0.540
     - 0.384
     - 0.195
     - 44.5
     - 27.0
     - 12.59
     - 60.2
   * - fast_wcs
     - 0.660
     - 0.703
     - 0.374
     - 38.1
     - 27.3
     - 5.93
     - 77.1

``signoff sim benches/crossings/cosira_cmfb_crossings.toml cmfb_op --corner fast_hot_low,slow_bcs,fast_wcs --samples 0 -j 2``

.. list-table::
   :header-rows: 1

   * - Corner
     - Static error (mV)
     - Gain, cm to ctrl
     - ctrl at balance (V)
     - Load current at balance (mA)
     - Row static_error, at most 10 mV
   * - fast_hot_low
     - 0.560
     - 14.8
     - 0.474
     - 0.630
     - met (worst)
   * - slow_bcs
     - 0.399
     - 22.5
     - 0.387
     - 0.564
     - met
   * - fast_wcs
     - 0.521
     - 23.4
     - 0.706
     - 0.651
     - met
   * - fast, locked
     - 0.504
     - 24.2
     - 0.706
     - 0.651
     - met

LO buffer
---------

``signoff sim benches/crossings/cosira_crossings.toml lobuf_block --corner fast_hot_low,slow_bcs,fast_wcs --samples 0 -j 2``

The swing is the highest less the lowest level at lo_p over the supply, and the
edges run from 10 to 90 % of the supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Current (mA)
     - High (V)
     - Low (V)
     - Swing (%)
     - Phases cross at (V)
     - Rise (ps)
     - Fall (ps)
   * - fast_hot_low
     - 0.602
     - 1.114
     - -0.030
     - 105.9
     - 0.997
     - 51.1
     - 80.5
   * - slow_bcs
     - 0.508
     - 1.138
     - -0.051
     - 110.1
     - 1.037
     - 54.9
     - 97.4
   * - fast_wcs
     - 0.795
     - 1.361
     - -0.036
     - 105.8
     - 1.196
     - 40.6
     - 58.0

Start-up
--------

``signoff sim benches/crossings/cosira_crossings.toml startup --corner fast_hot_low,slow_bcs,fast_wcs --samples 0 -j 2``

.. list-table::
   :header-rows: 1

   * - Corner
     - LO swinging (ns)
     - Output cm settled (ns)
     - settle_ns
     - Row startup, at most 500 ns
   * - fast_hot_low
     - 17
     - 327
     - 327
     - met
   * - slow_bcs
     - 18
     - 339
     - 339
     - met
   * - fast_wcs
     - 17
     - 434
     - 434
     - met (worst of all seven corners)
   * - typical, locked
     - 17
     - 376
     - 376
     - met
   * - slow, locked
     - 18
     - 431
     - 431
     - met
   * - slow_hot, locked
     - 17
     - 399
     - 399
     - met
   * - fast, locked
     - 17
     - 313
     - 313
     - met

Whole mixer
-----------

``signoff sim benches/crossings/cosira_crossings.toml mixer --corner fast_hot_low,slow_bcs,fast_wcs --samples 0 -j 3``, with the mixer bench of the commit that adds this section

The mixer bench was added after the block runs, to judge the LO crossing against
node x and the saturation margin of the transconductors and loads at the
crossings. It prints the least margin (vds over vdsat) of every transconductor
and load finger over the settled transient, as mixer_mc does.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Power (mW)
     - Quad (mA)
     - Headroom (x)
     - LO crossing (V)
     - x minimum (V)
     - Saturation margin (mV)
   * - fast_hot_low
     - 15.79
     - 5.32
     - 0.638
     - 4.02
     - 0.973
     - 0.448
     - 194.9
   * - slow_bcs
     - 18.41
     - 4.83
     - 0.650
     - 3.80
     - 1.003
     - 0.402
     - 199.2
   * - fast_wcs
     - 16.04
     - 7.00
     - 0.622
     - 3.69
     - 1.185
     - 0.600
     - 377.6

Every row of the mixer bench was met (conversion gain at least 12 dB, power at
most 9 mW, quad current at least three times the two-tone peak, LO swing at least
90 % of the supply).

Gain and noise figure
---------------------

``signoff sim benches/crossings/cosira_crossings.toml mixer noise --corner fast_hot_low,slow_bcs,fast_wcs --samples 0 -j 3 --out build/crossings``, then ``python3 doc/crossings_record.py build/crossings``

These are the two steps of ``make crossings``, which runs the first without
``-j``. The record script writes doc/records/crossings.csv, which the datasheet
reads. The noise figure is the DSB estimate from .noise, the worse of the two
static LO states. The lines marked as locked corners come from
``signoff sim signoff/cosira.toml mixer noise match --corner typical,slow,slow_hot,fast --samples 0 -j 3``
with the same netlists.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - NF estimate (dB)
     - Row conversion_gain, at least 12 dB
     - Row noise_figure, at most 12 dB
   * - fast_hot_low
     - 15.79
     - 4.06
     - met (worst of the crossings)
     - met
   * - slow_bcs
     - 18.41
     - 4.04
     - met
     - met
   * - fast_wcs
     - 16.04
     - 4.43
     - met
     - met (worst of the crossings)
   * - typical, locked
     - 16.43
     - 4.29
     - met
     - met
   * - slow, locked
     - 17.45
     - 4.78
     - met
     - met
   * - slow_hot, locked
     - 15.41
     - 5.06
     - met (worst of all seven corners)
     - met (worst of all seven corners)
   * - fast, locked
     - 16.94
     - 3.76
     - met
     - met

The noise figure at the crossings stays inside the spread of the locked
corners. slow_bcs has the most gain of all seven corners. Only the passives
differ between slow_bcs and slow, and slow_bcs has 0.96 dB more gain and a
noise figure 0.74 dB lower. Between fast_wcs and fast, fast_wcs has 0.90 dB
less gain and a noise figure 0.67 dB higher.

Findings
--------

Every block kept working at the three crossing corners and every row that was
run there was met. No circuit was changed.

The transconductor and its bias kept their currents, with a quad current of
0.558 mA per half at slow_bcs in gm_op, 20 uA below slow and 0.14 mA above the
row. S11 is worst at fast_wcs, at -16.9 dB. gm_block as of commit 7d2f8ea probed
the transconductor devices by name, which the extraction renumbers, and failed
at every corner. The deck of commit 44b2237 takes In and Ip from the coils and
runs, but it no longer prints the transconductor saturation margins. The mixer
bench now prints them instead, and its run at the crossings found at least
195 mV of margin on every transconductor and load finger.

The quad's switch drop at slow_bcs equals that at slow (97.88 mV), since only
the passives differ between the two and the bench's operating point depends on
none of them. The row stands 2.1 mV from its bound at both.

The loads and the CMFB amplifier held the output common mode within 0.14 mV,
with at least 232 mV of load saturation margin (fast_hot_low). The CMFB tail
stays at 0.195 V at slow_bcs, above the 0.15 V planned. The loop keeps at least
60 degrees of phase margin in cmfb_block and the static error stays under 0.6
mV.

The LO buffer swings beyond both rails at all three corners, with edges of at
most 97 ps, and its phases cross at 91 to 96 % of the supply. In the whole mixer
the crossing stays 0.52 to 0.60 V above the least node-x voltage, and node x
stays at or above the 0.40 V of the headroom budget (0.402 V at slow_bcs).

Start-up met its row everywhere, but fast_wcs is now its worst corner at 434 ns,
3 ns later than slow and 66 ns within the bound. Settling follows the passives
more than the devices. The wcs corners take 90 to 120 ns longer than the bcs
corners of the same process (339 ns against 431 ns at ss, 313 ns against 434 ns
at ff). At fast_wcs the output common mode stays 370 to 390 mV above its final
value until 175 ns, undershoots it by 310 mV near 250 ns and comes within 5 mV at
434 ns.
