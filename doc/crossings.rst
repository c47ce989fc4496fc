Crossings of the corners
========================

CI judges the converter at the three locked corners (tt, slow and fast). The specification's ranges allow combinations that none of them reaches: each supply anywhere from 1.62 to 1.98 V, any temperature from -40 to 125 C, and the passives corner set apart from the process corner. We run the shortest bench of each block once at these crossings, outside CI, before the corners count as closed.

``make crossings`` runs them from ``crossings/crossings.toml``, which uses the project's cells, models and benches with corners of its own in ``crossings/crossings.limits.toml``. Each run is one ``signoff sim`` of one bench at one corner, two runs side by side, with its log in ``build/crossings/CORNER.BENCH.log``. The target fails when a run crashes, exits with an error or leaves a row unmeasured. A missed row is a result, so it is printed and does not stop the target.

Cases
-----

The junction multipliers of each case are those of the locked corner with the same process. Every case runs headroom (bias, array and load), startup (bias start-up), step (decap, vlow_buffer, latch_driver and clock_buffer) and glitch (latch timing and midscale glitch, with the register output at 10 ps and at 1.5 ns). Two cases add the function bench, for the latch hold margin.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 8 8 10 10 31

   * - Case
     - Corner
     - Process
     - Temp, C
     - avdd, V
     - vddl, vddd, V
     - Res, cap
     - Why these settings
   * - 1
     - slow_cold_high
     - ss
     - -40
     - 1.98
     - 1.98
     - high
     - slow and cold at high supply
   * - 2
     - fast_hot_low
     - ff
     - 125
     - 1.62
     - 1.62
     - low
     - fast and hot at low supply
   * - 3
     - fast_passives_high
     - ff
     - -40
     - 1.98
     - 1.98
     - high
     - fastest logic, for the hold margin (adds function)
   * - 4
     - slow_passives_low
     - ss
     - 125
     - 1.62
     - 1.62
     - low
     - least cascode margin
   * - 5
     - split_avdd_low
     - tt
     - 27
     - 1.62
     - 1.98
     - typical
     - fast logic with slow analog (adds function)
   * - 6
     - split_avdd_high
     - tt
     - 27
     - 1.98
     - 1.62
     - typical
     - slow logic with fast analog
   * - 7
     - slow_hot_low
     - ss
     - 125
     - 1.62
     - 1.62
     - high
     - the slow corner made hot, least cascode margin

We chose the free settings of cases 3 to 6 from short exploratory runs, listed at the end of this note.

- Case 3 (ff, res and cap high) could threaten headroom, because high resistance lifts outp, or the latch hold margin, because the logic is fast. Headroom kept at least 89 mV in every exploratory run, so we took the setting that makes the clock buffer and the kit buffers fastest, which is cold at 1.98 V, and added the function bench.
- Case 4 (ss, res and cap low) repeats the slow corner's timing figures when cold, since low passives barely bear on them (setup margin 464.4 ps and start-up delay 562.8 ns, against 464.4 ps and 563.7 ns at slow). Hot at 1.62 V gave the only new miss, on the cascode margin, so case 4 is hot.
- Case 5 sets the logic fast and the analog supply low. This is the split in which the latch hold margin could shrink, so it adds the function bench. At 125 C its cascode margin fell to 70 mV and at -40 C its source margin to 84 mV, both above 50 mV, so no other temperature was evidently worse and we kept 27 C.
- Case 6 puts the off switch gates at vddl = 1.62 V, 0.36 V below avdd. Glitch and step judge what that could spoil, and the logic at 1.62 V is slower than tt but faster than the slow corner, so we kept tt and 27 C.
- Case 7 is not one of the named crossings. While choosing case 4 we found that the cascode margin of the slow corner falls as it warms (78.6 mV at -40 C, 41.8 mV at 27 C and -7.6 mV at 125 C), so we added the slow corner at 125 C as a case.

Results
-------

Every row holds in every case. The figures come from one ``make crossings`` run on 2026-12-25 of the circuits of commit 90fe76e, on the schematic of every block, after the mends listed under the first run below. The array is its schematic here, with the devices as drawn.

.. list-table::
   :header-rows: 1
   :widths: 19 10 10 9 9 9 9 9 9 9

   * - Row
     - Limit
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - Bench
   * - settling, ns
     - ≤ 4
     - 2.007
     - 1.980
     - 1.915
     - 2.113
     - 1.909
     - 1.998
     - 2.580
     - step
   * - glitch, pV s
     - ≤ 10
     - 0.751
     - 0.600
     - 0.694
     - 0.773
     - 0.634
     - 0.704
     - 1.258
     - glitch
   * - late_data_setup, ps
     - ≥ 100
     - 633.5
     - 642.2
     - 719.7
     - 548.7
     - 684.1
     - 587.6
     - 548.3
     - glitch
   * - late_data_glitch, pV s
     - ≤ 10
     - 0.751
     - 0.600
     - 0.694
     - 0.773
     - 0.634
     - 0.704
     - 1.257
     - glitch
   * - code_error, LSB
     - ≤ 1
     -
     -
     - 0.091
     -
     - 0.074
     -
     -
     - function
   * - latch_hold, ps
     - ≥ 100
     -
     -
     - 224.2
     -
     - 261.2
     -
     -
     - function
   * - source_headroom, mV
     - ≥ 50
     - 140.8
     - 142.5
     - 199.1
     - 75.7
     - 139.5
     - 156.4
     - 73.1
     - headroom
   * - cascode_headroom, mV
     - ≥ 50
     - 390.5
     - 202.3
     - 492.6
     - 135.4
     - 135.1
     - 461.8
     - 97.1
     - headroom
   * - startup_current, mA
     - ≥ 1.9
     - 1.998
     - 1.994
     - 2.008
     - 1.980
     - 1.972
     - 2.011
     - 1.980
     - startup
   * - startup_delay, ns
     - ≤ 500
     - 306.5
     - 385.0
     - 292.2
     - 403.7
     - 333.1
     - 285.0
     - 405.0
     - startup
   * - vddl_droop, mV
     - ≤ 10
     - 2.53
     - 2.51
     - 3.54
     - 2.10
     - 3.21
     - 2.09
     - 2.37
     - step
   * - vlow_step_droop, mV
     - ≤ 20
     - 4.31
     - 3.28
     - 4.67
     - 3.01
     - 4.49
     - 3.09
     - 2.93
     - step

The same runs printed these figures, which no row judges.

.. list-table::\n   :header-rows: 1\n   :widths: 28 9 9 9 9 9 9 9\n\n   * - Figure\n     - 1\n     - 2\n     - 3\n     - 4\n     - 5\n     - 6\n     - 7\n   * - on switch above Vdsat at code 255, mV\n     - 438.1\n     - **-32.3**\n     - 235.8\n     - 163.5\n     - 210.6\n     - 251.4\n     - 74.0\n   * - outp at code 255, V\n     - 0.445\n     - 0.363\n     - 0.448\n     - 0.360\n     - 0.402\n     - 0.403\n     - 0.478\n   * - vlow, V\n     - 0.118\n     - 0.096\n     - 0.118\n     - 0.096\n     - 0.107\n     - 0.105\n     - 0.126\n   * - hold margin in the glitch bench, ps\n     - 288.5\n     - 296.2\n     - 227.8\n     - 392.4\n     - 266.5\n     - 327.4\n     - 392.2

The 37 ngspice runs used 2510 CPU seconds by the decks' own count, two runs side by side, with other simulations on the machine for part of the time.

In case 2 (ff, 125 C, 1.62 V) the on switch of t14 is 32 mV inside triode at code 255, where it was 1.4 mV inside before the mends, because vlow is now 0.10 V. No row judges the switch, since the cascode in saturation sets the output impedance, and settling (1.98 ns) and glitch (0.60 pV s) hold in case 2. sfdr and static were not run there.

The case of the slow corner made hot is kept as the rows source_headroom_hot and cascode_headroom_hot of ``signoff/nansteer.toml``, at the slow corner with the temperature at 125 C, so that CI runs it.

First run, before the mends
---------------------------

The first ``make crossings`` run, on 2026-12-25 of commit 2c63b33 with the circuits of commit ca21fa7, on the schematic of every block, gave the figures below. Misses are in bold.

.. list-table::
   :header-rows: 1
   :widths: 19 10 10 9 9 9 9 9 9 9

   * - Row
     - Limit
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - Bench
   * - settling, ns
     - ≤ 4
     - 2.071
     - 1.987
     - 1.982
     - 2.178
     - 1.948
     - 2.041
     - 2.721
     - step
   * - glitch, pV s
     - ≤ 10
     - 0.648
     - 0.475
     - 0.586
     - 0.657
     - 0.535
     - 0.608
     - 1.075
     - glitch
   * - late_data_setup, ps
     - ≥ 100
     - 634.4
     - 645.1
     - 720.8
     - 546.7
     - 687.4
     - 584.3
     - 546.8
     - glitch
   * - late_data_glitch, pV s
     - ≤ 10
     - 0.646
     - 0.474
     - 0.585
     - 0.657
     - 0.534
     - 0.608
     - 1.075
     - glitch
   * - code_error, LSB
     - ≤ 1
     -
     -
     - 0.206
     -
     - 0.163
     -
     -
     - function
   * - latch_hold, ps
     - ≥ 100
     -
     -
     - 224.6
     -
     - 260.6
     -
     -
     - function
   * - source_headroom, mV
     - ≥ 50
     - 91.0
     - 166.2
     - 115.1
     - 130.5
     - 109.3
     - 129.2
     - 123.7
     - headroom
   * - cascode_headroom, mV
     - ≥ 50
     - 395.3
     - 146.5
     - 533.0
     - **40.6**
     - 126.1
     - 449.2
     - **-7.6**
     - headroom
   * - startup_current, mA
     - ≥ 1.9
     - 1.976
     - 1.974
     - 1.981
     - 1.969
     - 1.951
     - 1.990
     - 1.968
     - startup
   * - startup_delay, ns
     - ≤ 500
     - **542.5**
     - 478.7
     - 477.8
     - 311.5
     - 476.6
     - 441.5
     - 312.2
     - startup
   * - vddl_droop, mV
     - ≤ 10
     - **24.0**
     - **23.0**
     - **34.1**
     - **16.5**
     - **29.6**
     - **17.0**
     - **16.6**
     - step
   * - vlow_step_droop, mV
     - ≤ 20
     - 4.6
     - 3.7
     - 4.8
     - 3.6
     - 4.8
     - 3.4
     - 3.6
     - step

The same runs printed these figures, which no row judges.

.. list-table::
   :header-rows: 1
   :widths: 28 9 9 9 9 9 9 9

   * - Figure
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - on switch above Vdsat at code 255, mV
     - 480.2
     - -1.4
     - 279.3
     - 193.6
     - 247.0
     - 288.0
     - 117.2
   * - outp at code 255, V
     - 0.440
     - 0.360
     - 0.442
     - 0.358
     - 0.398
     - 0.399
     - 0.475
   * - vlow, V
     - 0.174
     - 0.142
     - 0.174
     - 0.142
     - 0.158
     - 0.156
     - 0.187
   * - hold margin in the glitch bench, ps
     - 287.9
     - 293.2
     - 228.5
     - 390.2
     - 263.0
     - 327.2
     - 391.0
   * - full scale in the function bench, mA
     -
     -
     - 1.991
     -
     - 1.990
     -
     -

The 37 ngspice runs used 2517 CPU seconds by the decks' own count, and the whole ``make crossings`` took 2534 s of user and 43 s of system time (``/usr/bin/time``) in 21.7 minutes, while other simulations shared the machine. The longest run was the function bench at case 5, 271 s.

Failures of the first run
~~~~~~~~~~~~~~~~~~~~~~~~~

Cascode in triode when slow and hot
...................................

The unary cascode of t14 at code 255 is 40.6 mV above Vdsat in case 4 and 7.6 mV below it in case 7, against the 50 mV of the headroom row. The locked slow corner does not show this, because -40 C is where the margin is greatest. With the slow corner's own settings the margin passes 50 mV on the way down near 10 C (56.3 mV at 0 C, 41.8 mV at 27 C).

We read the operating point from a copy of the headroom deck that prints more nodes, run like the exploratory runs below and not committed. In the array's names, a is the node between the t14 source and its cascode, and s the sources of its switches. All three columns are at ss and 1.62 V.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12

   * - Quantity
     - -40 C, res low
     - 125 C, res low
     - 125 C, res high
   * - vbc, V
     - 0.534
     - 0.657
     - 0.657
   * - a, V
     - 1.356
     - 1.237
     - 1.244
   * - vlow, V
     - 0.130
     - 0.142
     - 0.187
   * - s, V
     - 1.115
     - 0.999
     - 1.048
   * - cascode VDS (a - s), V
     - 0.241
     - 0.238
     - 0.196
   * - cascode Vdsat, V
     - 0.119
     - 0.196
     - 0.202
   * - source Vdsat, V
     - 0.188
     - 0.250
     - 0.250
   * - VSG of the vbc diode, V
     - 1.077
     - 0.954
     - 0.954
   * - VSG of the cascode, V
     - 0.822
     - 0.579
     - 0.586

The cause, as far as these runs show it:

- From -40 to 125 C the cascode's Vdsat rises from 0.12 to 0.20 V, while its VDS stays at 0.24 V. The switch sources follow vlow plus the switch VSG and fall by 0.12 V. The cascode source falls by as much, because vbc comes from an lvt diode of W/L 3.6/0.5 at 63 uA, about 13 times the cascode's current density, whose overdrive grows with temperature far more than the cascode's. The source margin grows instead, from 73 to 131 mV.
- vlow is a current times a poly resistance, so the high resistor corner raises it by 45 mV at 125 C. That comes straight off the cascode's VDS, and case 7 misses by 58 mV where case 4 misses by 9 mV.
- At case 7 avdd less s leaves 0.571 V for source and cascode, against 0.452 V of Vdsat together. Both margins can reach 50 mV only with a near-even split, which the present vbc does not hold over temperature.

The mend, after two attempts that fell short, is a standard-threshold vbc diode of W/L 9/0.18, whose VSG falls with temperature about as fast as the cascode's, and vlow at 0.10 V in place of 0.15 V (Design failures, the three entries on the slow corner made hot). The results above show both margins at 73 mV or more in every case.

Late start when slow and cold at 1.98 V
.......................................

In case 1 the output current is within 1 % of its final 1.976 mA only 542.5 ns after avdd passes 90 %, over the project's 500 ns. It stays below a tenth of its final value until 383 ns and then overshoots to 2.40 mA. This is the mechanism of the slow corner's pending row (iref alone slews vbp and its 12 pF decap before the vbc branch conducts), and the higher supply shortens it only from 563.7 to 542.5 ns. The hot slow cases 4 and 7 start in 312 ns, so the delay comes with the cold. The bias now has a start-up circuit that pulls vbp and vbc down until the vbc branch conducts (Design failures, slow bias start at power-up), and case 1 starts in 306.5 ns.

vddl droop in every case
........................

vddl droops 16.5 to 34.1 mV against ground on the full-scale step, over the 10 mV row in every case, as it does at every locked corner. Across its decap it moves only 1.8 to 2.5 mV. The droop grows with vddl and with the fast process (34.1 mV in case 3, 29.6 mV in case 5), which fits the common ring of vddl and vssl against avdd and agnd on the bench's leads. The drivers now run on their own rails, vhigh and vlow, decoupled to each other (Design failures, vddl and the analog supply ringing against each other), and the droop is 2.1 to 3.5 mV in every case.

Other observations of the first run
...................................

- In case 2 the on switch of t14 sits 1.4 mV inside triode at code 255, and in an exploratory run at ff, 125 C and 1.62 V with high passives 76 mV inside it. No row judges the switch, since the cascode sets the output impedance, and settling and glitch pass in case 2.
- The startup bench's final current in case 5 (1.951 mA) is 2 % below the function bench's full scale at the same corner (1.990 mA). We did not look into the difference, which lies between the startup bench's nMOS sink and the function bench's ideal one.
- The latch hold margin is least in case 3, 224.6 ps against 242.3 ps at the fast corner.

Exploratory runs
----------------

These runs chose the settings of cases 3 to 7. Each is ``signoff sim`` of one bench with ``--at`` on the temperature or avdd, on the schematic, with the circuits of commit ca21fa7 and the crossing configuration of commit 0fd55ef or its draft, which differed only in the temperature and supply of cases 3 and 4. In the runs for case 3, vddl and vddd were at 1.62 V. The slow corner's runs used ``signoff/nansteer.toml``.

.. list-table::
   :header-rows: 1
   :widths: 24 12 16 48

   * - Corner
     - Bench
     - Setting
     - Figures
   * - ff, res and cap high
     - headroom
     - -40 C, 1.62 V
     - source 97.0 mV, cascode 208.3 mV
   * - ff, res and cap high
     - headroom
     - -40 C, 1.98 V
     - source 115.1 mV, cascode 534.4 mV
   * - ff, res and cap high
     - headroom
     - 125 C, 1.62 V
     - source 162.5 mV, cascode 89.4 mV, switch -76.5 mV
   * - ff, res and cap high
     - headroom
     - 125 C, 1.98 V
     - source 184.1 mV, cascode 416.8 mV
   * - ff, res and cap high
     - glitch
     - -40 C, 1.62 V
     - hold 280.0 ps, setup at 1.5 ns 635.1 ps, glitch 0.644 pV s
   * - ff, res and cap high
     - glitch
     - 125 C, 1.62 V
     - hold 293.0 ps, setup at 1.5 ns 645.3 ps, glitch 0.815 pV s
   * - ss, res and cap low, 1.62 V
     - headroom
     - -40, 27, 85, 100, 110, 125 C
     - cascode 121.0, 85.7, 58.2, 51.6, 47.2, 40.6 mV, source 73.3 to 130.5 mV
   * - ss, res and cap low, 125 C
     - headroom
     - avdd 1.70, 1.80 V
     - cascode 110.4, 198.3 mV
   * - ss, res and cap low, 1.62 V
     - startup
     - -40, 125 C
     - delay 562.8, 311.5 ns, current 1.922, 1.969 mA
   * - ss, res and cap low, 1.62 V
     - glitch
     - -40, 125 C
     - setup at 1.5 ns 464.4, 546.7 ps, hold 385.2, 390.2 ps
   * - case 5 settings
     - headroom
     - -40, 27, 125 C
     - source 83.6, 109.3, 145.4 mV, cascode 167.4, 126.1, 70.4 mV
   * - case 6 settings
     - headroom
     - -40, 27, 125 C
     - source 102.2, 129.2, 167.7 mV, cascode 491.5, 449.2, 393.2 mV
   * - slow corner
     - headroom
     - -40, 0, 27, 50, 85, 100, 125 C
     - cascode 78.6, 56.3, 41.8, 29.9, 12.3, 4.8, -7.6 mV, source 70.1 to 123.7 mV
