Crossings of the corners
========================

CI judges the converter at the three locked corners (tt, slow and fast). The specification's ranges allow combinations that none of them reaches: each supply anywhere from 1.62 to 1.98 V, any temperature from -40 to 125 C, and the passives corner set apart from the process corner. We run the shortest bench of each block once at these crossings, outside CI, before the corners count as closed.

``make crossings`` runs them from ``crossings/crossings.toml``. That file includes the converter's configuration, ``signoff/nansteer.toml``, with its cells, the drawn array's layout, its model files, benches and rows, and adds the seven cases of ``crossings/cases.toml``. The crossings therefore simulate the array as Magic extracts it (capacitance only) and every other block on its schematic, as the converter's own runs do, and judge each figure by the converter's own rows. Each run is one ``signoff sim`` of one bench at one case, two runs side by side, with its log in ``build/crossings/CASE.BENCH.log`` and its folder in ``build/crossings/CASE/BENCH``. The target fails when a run crashes, exits with an error or leaves a row unmeasured. A missed row is a result, so it is printed and does not stop the target. At the end the target sums the CPU seconds, Newton iterations and time points that the decks print, read from the run folders.

Note that ``signoff sim --corner`` replaces the corners of every row of the bench. The converter's rows that are held to one corner are therefore judged in the crossings too:

- full_scale, specified at tt only, is judged in the function runs. We list its figures, but the specification sets no full-scale limit at the crossings.
- source_headroom_hot and cascode_headroom_hot carry ``at = { temp = 125 }``, so each headroom run simulates its case a second time at 125 C. In cases 2, 4 and 7, which are already at 125 C, the second run repeats the first.
- late_data_setup and late_data_glitch carry ``at = { reg_delay = "1.5n" }``, so each glitch run is made with the register output at 10 ps and again at 1.5 ns, as before.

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

What changed since the last run
-------------------------------

Two earlier ``make crossings`` runs, both on 2026-12-25 and on the schematic of every block, came before this one. Their tables are in the project's history, in this note as it stands at commit 410b118.

- The first run (commit 2c63b33 with the circuits of commit ca21fa7) missed cascode_headroom in cases 4 and 7 (40.6 and -7.6 mV), startup_delay in case 1 (542.5 ns) and vddl_droop in every case (16.5 to 34.1 mV). Design failures holds each story and its mend under Cascode margin at the slow corner made hot (attempts 1 to 3), Slow bias start at power-up, and vddl and the analog supply ringing against each other. The mends gave the bias a standard-threshold vbc diode and a start-up circuit, lowered vlow from 0.15 to 0.10 V and put the drivers on their own rails, vhigh and vlow.
- The schematic-array run (circuits of commit 90fe76e) came after those mends, and every row held in every case.
- This run simulates the array as Magic extracts it, because the crossing configuration now includes the converter's configuration in place of its own copy, which lacked the array's layout key. Every row that the earlier runs judged is judged in the same cases. clkd now carries the 9.4 fF of the decoder's clk pin, the glitch and function decks set ``xtrtol=7``, and the headroom deck prints more nodes.
- Against the schematic-array run, settling rose by 0.23 to 0.30 ns in every case, glitch fell in five cases and rose in cases 3 and 5, late_data_setup fell by 24 to 53 ps, and latch_hold and the glitch bench's hold margin rose by 25 to 47 ps. Glitch and step run again in case 7 on the schematic array at commit 1471b5d put the whole change of settling (2.580 to 2.880 ns) and of glitch (1.258 to 0.565 pV s) on the extraction, and the change of the timing margins on the other changes. Every row that held on the schematic array holds on the extracted array.
- The own-spur misses at 29.69 MHz are new, since no earlier crossing ran the bin-19 record.

The first run also found the startup bench's final current in case 5 (1.951 mA) 2 % below the function bench's full scale (1.990 mA). We have not looked into the difference, which lies between the startup bench's nMOS sink and the function bench's ideal one, and this run reads 1.976 against 2.015 mA.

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
     - -40, 125 C at 1.62, 1.98 V
     - source 97.0 to 184.1 mV, cascode 89.4 to 534.4 mV
   * - ff, res and cap high
     - glitch
     - -40, 125 C, 1.62 V
     - hold 280.0, 293.0 ps, setup at 1.5 ns 635.1, 645.3 ps, glitch 0.644, 0.815 pV s
   * - ss, res and cap low, 1.62 V
     - headroom
     - -40, 27, 85, 100, 110, 125 C
     - cascode 121.0, 85.7, 58.2, 51.6, 47.2, 40.6 mV, source 73.3 to 130.5 mV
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
   * - slow corner
     - headroom
     - -40, 0, 27, 50, 85, 100, 125 C
     - cascode 78.6, 56.3, 41.8, 29.9, 12.3, 4.8, -7.6 mV, source 70.1 to 123.7 mV
