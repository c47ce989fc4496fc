Crossings of the corners
========================

CI judges the converter at the three locked corners (tt, slow and fast). The specification's ranges allow combinations that none of them reaches: each supply anywhere from 1.62 to 1.98 V, any temperature from -40 to 125 C, and the passives corner set apart from the process corner. We run the shortest bench of each block once at these crossings, outside CI, before the corners count as closed.

``make crossings`` runs them from ``crossings/crossings.toml``. That file includes the converter's configuration, ``signoff/nansteer.toml``, with its cells, the drawn array's layout, its model files, benches and rows, and adds the seven cases of ``crossings/cases.toml``. The crossings therefore simulate the array as Magic extracts it (capacitance only) and every other block on its schematic, as the converter's own runs do, and judge each figure by the converter's own rows. Each run is one ``signoff sim`` of one bench at one case, two runs side by side, with its log in ``build/crossings/CASE.BENCH.log`` and its folder in ``build/crossings/CASE/BENCH``. The target fails when a run crashes, exits with an error or leaves a row unmeasured. A missed row is a result, so it is printed and does not stop the target. At the end the target sums the CPU seconds, Newton iterations and time points that the decks print, read from the run folders.

Note that ``signoff sim --corner`` replaces the corners of every row of the bench. The converter's rows that are held to one corner are therefore judged in the crossings too:

- full_scale, specified at tt only, is judged in the function runs. We list its figures, but the specification sets no full-scale limit at the crossings.
- source_headroom_hot and cascode_headroom_hot carry ``at = { temp = 125 }``, so each headroom run simulates its case a second time at 125 C. In cases 2, 4 and 7, which are already at 125 C, the second run repeats the first.
- late_data_setup and late_data_glitch carry ``at = { reg_delay = "1.5n" }``, so each glitch run is made with the register output at 10 ps and again at 1.5 ns, as before.

Every row that the crossings judged with their own copy of the configuration is judged in the same cases.

Cases
-----

The junction multipliers of each case are those of the locked corner with the same process. Every case runs headroom (bias, array and load), startup (bias start-up), step (decap, vlow_buffer, latch_driver and clock_buffer) and glitch (latch timing and midscale glitch). Cases 3 and 5 add the function bench, for the latch hold margin, and cases 1 and 2 add the model bench, whose full-scale record of the whole circuit in bin 19 (29.69 MHz), at the top of the band, gives sfdr_30mhz and own_spur_30mhz as it does for the converter. Since commit fc83975 the glitch bench, which every case runs, reads latch_hold in place of the function bench.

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
     - slow and cold at high supply (adds sfdr_30mhz)
   * - 2
     - fast_hot_low
     - ff
     - 125
     - 1.62
     - 1.62
     - low
     - fast and hot at low supply (adds sfdr_30mhz)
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

The slow corner made hot is also kept as the rows source_headroom_hot and cascode_headroom_hot of ``signoff/nansteer.toml``, at the slow corner with the temperature at 125 C, so that CI runs it.

Results
-------

The figures below come from one ``make crossings`` run on 2026-12-25 of commit 1471b5d, on the whole circuit with the array extracted by Magic and every other block on its schematic. The ``cells.spice`` of each of the 46 run folders begins with "array, extracted by Magic". signoff still prints each row as "met on the schematic" or "missed on the schematic", because the other blocks are schematics. Misses are in bold.

Every row holds in every case except own_spur_30mhz, which misses in both cases that run it (see Own spur at 29.69 MHz below). The two rows at 29.69 MHz come from a later run, the model bench in cases 1 and 2 on commit 0d0dc3b (``crossings/run.sh slow_cold_high.model`` and ``fast_hot_low.model``), since the record moved into the model bench and took a 100 ps step bound after commit 1471b5d. The model bench draws its fixed mismatch sample (seed 1), where the first record drew none. full_scale, source_headroom_hot and cascode_headroom_hot are the converter's rows that the crossings take along, and the two hot rows give each case at 125 C.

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
     - 2.248
     - 2.250
     - 2.161
     - 2.346
     - 2.150
     - 2.229
     - 2.880
     - step
   * - glitch, pV s
     - ≤ 10
     - 0.621
     - 0.575
     - 0.715
     - 0.551
     - 0.723
     - 0.389
     - 0.565
     - glitch
   * - late_data_setup, ps
     - ≥ 100
     - 602.2
     - 612.3
     - 695.5
     - 495.7
     - 649.7
     - 545.4
     - 495.6
     - glitch
   * - late_data_glitch, pV s
     - ≤ 10
     - 0.622
     - 0.575
     - 0.714
     - 0.550
     - 0.728
     - 0.389
     - 0.564
     - glitch
   * - code_error, LSB
     - ≤ 1
     -
     -
     - 0.092
     -
     - 0.076
     -
     -
     - function
   * - latch_hold, ps
     - ≥ 100
     -
     -
     - 250.5
     -
     - 291.5
     -
     -
     - function
   * - full_scale, mA
     - 1.96 to 2.04
     -
     -
     - 2.023
     -
     - 2.015
     -
     -
     - function
   * - sfdr_30mhz, dBc
     - ≥ 50
     - 58.04
     - 57.88
     -
     -
     -
     -
     -
     - model
   * - own_spur_30mhz, dBc
     - ≤ -66
     - **-61.2**
     - **-56.7**
     -
     -
     -
     -
     -
     - model
   * - source_headroom, mV
     - ≥ 50
     - 141.1
     - 142.8
     - 199.4
     - 76.1
     - 139.8
     - 156.6
     - 73.6
     - headroom
   * - cascode_headroom, mV
     - ≥ 50
     - 394.3
     - 207.0
     - 495.5
     - 138.1
     - 138.6
     - 465.3
     - 99.8
     - headroom
   * - source_headroom_hot, mV
     - ≥ 50
     - 90.7
     - 142.8
     - 156.5
     - 76.1
     - 112.5
     - 128.8
     - 73.6
     - headroom
   * - cascode_headroom_hot, mV
     - ≥ 50
     - 420.6
     - 207.0
     - 488.3
     - 138.1
     - 149.1
     - 476.4
     - 99.8
     - headroom
   * - startup_current, mA
     - ≥ 1.9
     - 2.003
     - 1.997
     - 2.013
     - 1.984
     - 1.976
     - 2.015
     - 1.983
     - startup
   * - startup_delay, ns
     - ≤ 500
     - 310.0
     - 392.6
     - 296.5
     - 412.2
     - 341.5
     - 287.2
     - 412.2
     - startup
   * - vddl_droop, mV
     - ≤ 10
     - 2.62
     - 2.31
     - 3.54
     - 2.13
     - 4.25
     - 2.27
     - 2.38
     - step
   * - vlow_step_droop, mV
     - ≤ 20
     - 4.67
     - 3.53
     - 5.00
     - 3.28
     - 4.81
     - 3.37
     - 3.20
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
     - 436.3
     - **-33.7**
     - 233.9
     - 162.2
     - 209.0
     - 249.8
     - 72.4
   * - the same at 125 C, mV
     - 119.6
     - **-33.7**
     - **-78.2**
     - 162.2
     - 19.7
     - 63.1
     - 72.4
   * - outp at code 255, V
     - 0.446
     - 0.364
     - 0.449
     - 0.361
     - 0.403
     - 0.404
     - 0.479
   * - vlow, V
     - 0.118
     - 0.096
     - 0.118
     - 0.096
     - 0.107
     - 0.105
     - 0.126
   * - hold margin in the glitch bench, ps
     - 321.2
     - 326.5
     - 253.3
     - 438.8
     - 297.9
     - 367.5
     - 438.8

In case 2 (ff, 125 C, 1.62 V) the on switch of t14 is 33.7 mV inside triode at code 255 (1.4 mV in the first run, before the mends took vlow from 0.15 to 0.10 V), and case 3 made hot (ff, 125 C, 1.98 V, passives high) puts it 78.2 mV inside. No row judges the switch, since the cascode in saturation sets the output impedance. Settling and glitch hold in case 2, and it is the case with the larger own spur at 29.69 MHz. sfdr at bin 7 and static were not run in any case.

Run time
~~~~~~~~

The 46 ngspice runs used 2893 CPU seconds, 1 005 017 Newton iterations and 348 233 transient time points by the decks' own count, which ``make crossings`` sums at its end. The whole target took 3241 s of user and 40 s of system time (``/usr/bin/time``), which includes signoff's extraction of the array for each run, in 28.0 minutes of wall time. Other simulations shared the machine's 8 cores throughout (load average 11 to 20 where we looked), so the CPU seconds are high by an unknown share, while the iteration counts do not depend on the load.

.. list-table::
   :header-rows: 1
   :widths: 20 10 16 18 18

   * - Bench
     - Runs
     - CPU seconds
     - Iterations
     - Time points
   * - glitch
     - 14
     - 1046
     - 340 277
     - 120 167
   * - step
     - 7
     - 908
     - 292 989
     - 103 846
   * - sfdr_30mhz
     - 2
     - 343
     - 175 809
     - 53 615
   * - function
     - 2
     - 341
     - 131 899
     - 41 490
   * - startup
     - 7
     - 219
     - 62 058
     - 29 115
   * - headroom
     - 14
     - 36
     - 1 985
     - 0
   * - all
     - 46
     - 2893
     - 1 005 017
     - 348 233

The longest runs were function in case 3 (177 s) and sfdr_30mhz in case 2 (174 s). headroom is an operating point, so it has no time points. The two model runs of commit 0d0dc3b, which replace the sfdr_30mhz rows, took 94,602 and 83,244 iterations (25,084 and 25,006 time points) and 196 and 173 CPU seconds in cases 1 and 2, beside a CI run on the same machine.

Own spur at 29.69 MHz
---------------------

own_spur_30mhz misses its budget of -66 dBc in both cases that run the bin-19 record, with -61.2 dBc in case 1 and -56.7 dBc in case 2 (model bench, commit 0d0dc3b, the model benches' fixed mismatch sample, reltol 4e-3 with a 100 ps step bound). The converter's own model bench on the same commit gives -60.44, -59.45 and -58.25 dBc at tt, slow and fast, so the budget is missed at every locked corner as well, and case 2 adds 3.7 dB to tt. sfdr_30mhz holds at 58.0 and 57.9 dBc, near the 57.44 dBc ceiling that the record's own quantisation sets, because that quantisation spur stands above the own spur. The model's rows hold in both cases: its own spur lies 1.81 and 0.15 dB from the transistors' (model_own_spur, at most 3 dB), and its SFDR 0.30 and 1.41 dB (model_sfdr). The first run on commit 1471b5d, at reltol 4e-3 with a 50 ps bound and without mismatch, read -61.9 and -57.6 dBc, and a run on commit 25a1a25 at reltol 2e-3 read -61.3 and -56.8 dBc.

Design failures (Model own spur flat where the transistors' rises with frequency) traces the rise of the own spur with the tone frequency at tt to the timing of the moves. The delay of a move follows the voltage that the move climbs, through the charge of the switch's source node, and the larger steps of a higher tone make more of it. We have not traced the extra 3.7 dB of case 2. Case 2 is the one case whose on switch sits inside triode at code 255, which could make the output current depend on the output voltage, but no run here separates that from the faster switching at ff and 125 C. The design is unchanged, and the miss stands as a result of the crossings.

Against the schematic array
---------------------------

The run before this one (below) simulated the schematic array, because the crossing configuration then kept its own copy of the converter's configuration and lacked the array's layout key. Between the two runs the circuits and decks changed as well. clkd now carries the 9.4 fF of the decoder's clk pin, the glitch and function decks set ``xtrtol=7``, and the headroom deck prints more nodes. To tell the extraction from those changes, we ran glitch and step in case 7 again at commit 1471b5d on the schematic array (``signoff sim crossings/crossings.toml BENCH --corner slow_hot_low --schematic`` for each bench, three ngspice runs, 230 CPU seconds and 85 191 iterations).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Case 7
     - Schematic array, 90fe76e
     - Schematic array, 1471b5d
     - Extracted array, 1471b5d
   * - settling, ns
     - 2.580
     - 2.580
     - 2.880
   * - glitch, pV s
     - 1.258
     - 1.258
     - 0.565
   * - late_data_setup, ps
     - 548.3
     - 495.7
     - 495.6
   * - hold margin in the glitch bench, ps
     - 392.2
     - 438.8
     - 438.8
   * - vddl_droop, mV
     - 2.37
     - 2.45
     - 2.38
   * - vlow_step_droop, mV
     - 2.93
     - 2.92
     - 3.20

What moved against the schematic-array run, in all seven cases:

- settling rose by 0.23 to 0.30 ns (11 to 14 %) in every case. In case 7 all of it comes with the extraction.
- glitch and late_data_glitch fell in five cases, most in case 7 (1.258 to 0.565 pV s) and case 6 (0.704 to 0.389 pV s), and rose in case 3 (0.694 to 0.715 pV s) and case 5 (0.634 to 0.723 pV s). In case 7 the whole change comes with the extraction.
- late_data_setup fell by 24 to 53 ps, and latch_hold and the glitch bench's hold margin rose by 25 to 47 ps. In case 7 these margins moved with the other changes and not with the extraction. The direction fits a register that is launched later, as the load on clkd would make it, but we did not separate that load from ``xtrtol``.
- vddl_droop rose from 3.21 to 4.25 mV in case 5 and moved by 0.21 mV or less elsewhere. vlow_step_droop rose by 0.25 to 0.37 mV in every case.
- The headroom margins rose by 0.2 to 0.5 mV (source) and 2.7 to 4.7 mV (cascode), startup_delay by 2 to 9 ns, startup_current by 0.2 to 0.3 %, and code_error by 0.002 LSB at most.

Every row that held on the schematic array holds on the extracted array. The two own-spur misses are new, since no earlier crossing ran the bin-19 record.

Schematic-array run
-------------------

These figures come from one ``make crossings`` run on 2026-12-25 of the circuits of commit 90fe76e, on the schematic of every block, the array included, after the mends listed under the first run below. Every row held in every case.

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
     - 438.1
     - **-32.3**
     - 235.8
     - 163.5
     - 210.6
     - 251.4
     - 74.0
   * - outp at code 255, V
     - 0.445
     - 0.363
     - 0.448
     - 0.360
     - 0.402
     - 0.403
     - 0.478
   * - vlow, V
     - 0.118
     - 0.096
     - 0.118
     - 0.096
     - 0.107
     - 0.105
     - 0.126
   * - hold margin in the glitch bench, ps
     - 288.5
     - 296.2
     - 227.8
     - 392.4
     - 266.5
     - 327.4
     - 392.2

The 37 ngspice runs used 2510 CPU seconds by the decks' own count, two runs side by side, with other simulations on the machine for part of the time.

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

The mend, after two attempts that fell short, is a standard-threshold vbc diode of W/L 9/0.18, whose VSG falls with temperature about as fast as the cascode's, and vlow at 0.10 V in place of 0.15 V (Design failures, the three entries on the slow corner made hot). Both margins stay at 73 mV or more in every case of the two later runs.

Late start when slow and cold at 1.98 V
.......................................

In case 1 the output current is within 1 % of its final 1.976 mA only 542.5 ns after avdd passes 90 %, over the project's 500 ns. It stays below a tenth of its final value until 383 ns and then overshoots to 2.40 mA. This is the mechanism of the slow corner's pending row (iref alone slews vbp and its 12 pF decap before the vbc branch conducts), and the higher supply shortens it only from 563.7 to 542.5 ns. The hot slow cases 4 and 7 start in 312 ns, so the delay comes with the cold. The bias now has a start-up circuit that pulls vbp and vbc down until the vbc branch conducts (Design failures, slow bias start at power-up), and case 1 started in 306.5 ns on the schematic array and starts in 310 ns on the extracted one.

vddl droop in every case
........................

vddl droops 16.5 to 34.1 mV against ground on the full-scale step, over the 10 mV row in every case, as it does at every locked corner. Across its decap it moves only 1.8 to 2.5 mV. The droop grows with vddl and with the fast process (34.1 mV in case 3, 29.6 mV in case 5), which fits the common ring of vddl and vssl against avdd and agnd on the bench's leads. The drivers now run on their own rails, vhigh and vlow, decoupled to each other (Design failures, vddl and the analog supply ringing against each other), and the droop is 2.1 to 3.5 mV in every case on the schematic array and 2.1 to 4.2 mV on the extracted one.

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
