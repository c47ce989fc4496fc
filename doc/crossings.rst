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

The junction multipliers of each case are those of the locked corner with the same process. Every case runs headroom (bias, array and load), startup (bias start-up), step (decap, vlow_buffer, latch_driver and clock_buffer) and glitch (latch timing and midscale glitch). Cases 3 and 5 add the function bench, for full scale and the code error, and cases 1 and 2 add the model bench, whose full-scale record of the whole circuit in bin 19 (29.69 MHz), at the top of the band, gives sfdr_30mhz and own_spur_30mhz as it does for the converter. Cases 1 and 2 also run the function bench and the powerdown bench, for power-down and the full scale of 0.5 mA at the two extremes. The rows at 0.5 mA ride along in every bench that has one, each as a second run at iref 15.7 µA: full scale and the headroom rows in headroom, settling in step, the start-up delay in startup, the code error in function and the wake in powerdown. Since commit fc83975 the glitch bench, which every case runs, reads latch_hold in place of the function bench.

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

The figures below come from the runs of ``make crossings`` on 2026-12-26, on commit 03e9492, on the whole circuit with the array extracted by Magic and every other block on its schematic. The recipe's runs were started by hand, two at a time, beside a CI run. Two runs, glitch and step in case 5, stopped at their first time step (Design failures, Runs that stopped at slow on the operating point or the first step) and were run again with ``crossings/run.sh`` on commit 1fcd893, whose fixture holds avdd's source corner at 1 ns; the figures of those two runs are from the second run. The tables were written by ``tools/crossings_table.py`` from the run folders. signoff prints each row as "met on the schematic" or "missed on the schematic", because the blocks other than the array are schematics. Misses are in bold.

Every row holds in every case except own_spur_30mhz, which misses in both cases that run it (see Own spur at 29.69 MHz below). model_own_spur, which read 4.59 dB in case 1 in a run of an earlier state of this stage, before the power-down devices moved to the end of the netlist and the fixed mismatch sample came back (Design failures, Mismatch sample moved by the power-down devices), holds in both cases. The rows at 0.5 mA hold in every case that runs them; the wake at 0.5 mA reads 763.7 ns in case 2 and 811.6 ns in case 1 against 1000 ns, and the start-up delay at 2 mA 478.7 ns in case 7 against 500 ns, the least margins.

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
   * - full_scale, mA
     - 1.96 to 2.04
     - 2.003
     - 2.003
     - 2.005
     -
     - 2.002
     -
     -
     - function
   * - code_error, LSB
     - ≤ 1
     - 0.07387
     - 0.07906
     - 0.09112
     -
     - 0.07635
     -
     -
     - function
   * - settling, ns
     - ≤ 4
     - 2.337
     - 2.257
     - 2.201
     - 2.451
     - 2.195
     - 2.353
     - 2.965
     - step
   * - glitch, pV s
     - ≤ 10
     - 0.6748
     - 0.4943
     - 0.8011
     - 0.3611
     - 0.7642
     - 0.2875
     - 0.3142
     - glitch
   * - model_sfdr, dB
     - ≤ 3
     - 0.2747
     - 0.03959
     -
     -
     -
     -
     -
     - model
   * - model_own_spur, dB
     - ≤ 3
     - 0.3383
     - 0.9396
     -
     -
     -
     -
     -
     - model
   * - sfdr_30mhz, dBc
     - ≥ 50
     - 56.79
     - 57.1
     -
     -
     -
     -
     -
     - model
   * - own_spur_30mhz, dBc
     - ≤ -66
     - **-64.08**
     - **-59.59**
     -
     -
     -
     -
     -
     - model
   * - latch_hold, ps
     - ≥ 100
     - 329.5
     - 335.4
     - 255.9
     - 455.1
     - 300.4
     - 383.2
     - 454
     - glitch
   * - late_data_setup, ps
     - ≥ 100
     - 570.6
     - 563.5
     - 682.7
     - 431.5
     - 621
     - 485.4
     - 431
     - glitch
   * - late_data_glitch, pV s
     - ≤ 10
     - 0.6709
     - 0.495
     - 0.8017
     - 0.3616
     - 0.757
     - 0.2935
     - 0.3143
     - glitch
   * - vddl_droop, mV
     - ≤ 10
     - 3.658
     - 2.955
     - 5.238
     - 2.468
     - 5.132
     - 2.896
     - 2.805
     - step
   * - vlow_step_droop, mV
     - ≤ 20
     - 4.651
     - 3.49
     - 5.018
     - 3.206
     - 4.777
     - 3.304
     - 3.122
     - step
   * - source_headroom, mV
     - ≥ 50
     - 142.1
     - 144.3
     - 200.8
     - 77.14
     - 141.1
     - 157.9
     - 74.66
     - headroom
   * - cascode_headroom, mV
     - ≥ 50
     - 396.1
     - 209.5
     - 498
     - 139.5
     - 140.6
     - 467.2
     - 101.5
     - headroom
   * - source_headroom_hot, mV
     - ≥ 50
     - 91.68
     - 144.3
     - 158
     - 77.14
     - 113.8
     - 130
     - 74.66
     - headroom
   * - cascode_headroom_hot, mV
     - ≥ 50
     - 422.3
     - 209.5
     - 491.4
     - 139.5
     - 151.2
     - 478.4
     - 101.5
     - headroom
   * - standby_current, uA
     - ≤ 10
     - 0.6833
     - 2.374
     -
     -
     -
     -
     -
     - powerdown
   * - wake_time, ns
     - ≤ 1000
     - 397.7
     - 570.7
     -
     -
     -
     -
     -
     - powerdown
   * - wake_time_0p5ma, ns
     - ≤ 1000
     - 811.6
     - 763.7
     -
     -
     -
     -
     -
     - powerdown
   * - pd_excursion, mV
     - ≥ -100
     - -2.024
     - -1.108
     -
     -
     -
     -
     -
     - powerdown
   * - full_scale_0p5ma, mA
     - 0.49 to 0.51
     - 0.5013
     - 0.5014
     - 0.5015
     - 0.5011
     - 0.5011
     - 0.5015
     - 0.5011
     - headroom
   * - code_error_0p5ma, LSB
     - ≤ 1
     - 0.1092
     - 0.09987
     - 0.1353
     -
     - 0.09999
     -
     -
     - function
   * - settling_0p5ma, ns
     - ≤ 4
     - 2.398
     - 2.24
     - 2.241
     - 2.488
     - 2.248
     - 2.4
     - 2.92
     - step
   * - source_headroom_0p5ma, mV
     - ≥ 50
     - 223.4
     - 258.4
     - 289.2
     - 182.6
     - 241
     - 254.7
     - 182.3
     - headroom
   * - cascode_headroom_0p5ma, mV
     - ≥ 50
     - 696.2
     - 614
     - 809
     - 525.4
     - 483
     - 801.7
     - 516.7
     - headroom
   * - startup_current, mA
     - ≥ 1.9
     - 1.99
     - 1.984
     - 1.996
     - 1.975
     - 1.963
     - 2.002
     - 1.974
     - startup
   * - startup_delay, ns
     - ≤ 500
     - 296.5
     - 452.6
     - 270
     - 478.1
     - 415
     - 346.5
     - 478.7
     - startup
   * - startup_delay_0p5ma, ns
     - ≤ 1000
     - 673.7
     - 135
     - 665
     - 538.7
     - 607.5
     - 701.5
     - 538.7
     - startup

Run time
~~~~~~~~

The ngspice runs printed the CPU seconds, Newton iterations and time points below, summed by bench from the run folders (the two runs of case 5 counted once, from their second run). Other simulations shared the machine's 8 cores during the run, so the CPU seconds are high by an unknown share, while the iteration counts do not depend on the load.

.. list-table::
   :header-rows: 1
   :widths: 20 10 16 18 18

   * - Bench
     - Runs
     - CPU seconds
     - Iterations
     - Time points
   * - step
     - 14
     - 1467.1
     - 841 884
     - 291 433
   * - glitch
     - 14
     - 823.6
     - 451 823
     - 148 874
   * - model
     - 2
     - 775.6
     - 447 958
     - 149 147
   * - function
     - 8
     - 723.2
     - 362 420
     - 107 257
   * - startup
     - 14
     - 244.5
     - 127 778
     - 58 602
   * - headroom
     - 21
     - 53.4
     - 6 364
     - 0
   * - powerdown
     - 4
     - 37.1
     - 11 325
     - 3 996
   * - all
     - 77
     - 4124.5
     - 2 249 552
     - 759 309

Own spur at 29.69 MHz
---------------------

own_spur_30mhz misses its budget of -66 dBc in both cases that run the bin-19 record, with -64.08 dBc in case 1 and -59.59 dBc in case 2 (model bench of this run, the model benches' fixed mismatch sample, reltol 4e-3 and xtrtol 3 with a 100 ps step bound), against -63.77 and -59.56 dBc in the run of commit dba5ba4. sfdr_30mhz holds at 56.79 and 57.10 dBc. The model's own spur lies 0.34 and 0.94 dB from the transistors' (model_own_spur, at most 3 dB), and its SFDR 0.27 and 0.04 dB. own_spur_30mhz stays on the pending list (Design failures, Own spur at the top of the band).

What changed since the last run
-------------------------------

The previous run was ``make crossings`` on commit dba5ba4. Since then power-down and full-scale adjust were added: pd_control (bias parks, start-up hold, the vlow follower's clamp and the clock gate ahead of the clock buffer) instanced last in the converter, the start-up's Mxn widened from 0.84 to 16 µm, so that it lets go at 0.7 to 2.0 µA, the latch driver's pMOS and the clock buffer's M1, M5 and M9 at L 0.18 with 1.2 times their widths, a 1 TΩ shunt on every node in every simulation, and the rows at 0.5 mA and of power-down. The cases run function and powerdown in cases 1 and 2 besides. Against the run of dba5ba4, every row that held still holds; startup_delay rose most, from 286.5 to 296.5 ns in case 1 and to 478.7 and 478.1 ns in cases 7 and 4, since the start-up now lets go at a smaller current, and settling, glitch and the latch margins moved by a few percent with the drivers' new lengths.

Against the run of commit 1471b5d before it, the run of commit dba5ba4 held every row that had held, and these figures moved most:

- own_spur_30mhz gained 2.59 dB in case 1 and 2.81 dB in case 2, while sfdr_30mhz fell by 1.05 and 0.75 dB, to 56.99 and 57.13 dBc.
- glitch and late_data_glitch fell most in the two slow cases at 125 C and 1.62 V, from 0.565 to 0.318 pV s in case 7 (44 %) and from 0.551 to 0.384 pV s in case 4 (30 %). They fell by 11 to 17 % in cases 2 and 6 and rose by 7 to 10 % in cases 1, 3 and 5.
- settling fell by 0.08 to 0.18 ns (4 to 8 %) in every case, most in cases 2 and 7 (2.250 to 2.074 ns and 2.880 to 2.709 ns).
- full_scale fell from 2.023 to 2.005 mA in case 3 and from 2.015 to 2.002 mA in case 5, and startup_current by 0.4 to 0.9 % in every case. Operating points of the whole circuit at tt, on a copy whose reference was made of the same quarter devices, gave a similar fall of 0.7 % (Design failures, Full scale set by the width of the bias reference).
- vddl_droop rose from 3.54 to 4.26 mV in case 3 and moved by 0.07 mV or less elsewhere.
- late_data_setup rose by 7.4 and 7.5 ps in cases 4 and 7 and by under 1 ps elsewhere. The glitch bench's hold margin fell from 297.9 to 292.6 ps in case 5 and moved by 1.6 ps or less elsewhere.
- The headroom margins rose by 1.0 to 1.5 mV (source) and 1.4 to 2.7 mV (cascode), and the on switch's margin by 1.2 to 2.7 mV. startup_delay and vlow_step_droop moved by 0.6 ns and 0.03 mV at most.

No run here separates the redrawn array from the new bias reference, and the rows at 29.69 MHz also carry the record's new xtrtol.

Three earlier ``make crossings`` runs, all on 2026-12-25, came before the run of dba5ba4. Their tables are in the project's history, in this note as it stands at commit 410b118.

- The first run (commit 2c63b33 with the circuits of commit ca21fa7) missed cascode_headroom in cases 4 and 7 (40.6 and -7.6 mV), startup_delay in case 1 (542.5 ns) and vddl_droop in every case (16.5 to 34.1 mV). Design failures holds each story and its mend under Cascode margin at the slow corner made hot (attempts 1 to 3), Slow bias start at power-up, and vddl and the analog supply ringing against each other. The mends gave the bias a standard-threshold vbc diode and a start-up circuit, lowered vlow from 0.15 to 0.10 V and put the drivers on their own rails, vhigh and vlow.
- The schematic-array run (circuits of commit 90fe76e) came after those mends, and every row held in every case.
- The run of commit 1471b5d was the first on the array as Magic extracts it, because the crossing configuration had come to include the converter's configuration in place of its own copy, which lacked the array's layout key. From then on clkd carried the 9.4 fF of the decoder's clk pin, the glitch and function decks set ``xtrtol=7``, and the headroom deck printed more nodes. Its rows at 29.69 MHz were run again with the model bench on commit 0d0dc3b, and those are the previous figures above.
- Against the schematic-array run, that run's settling rose by 0.23 to 0.30 ns in every case, glitch fell in five cases and rose in cases 3 and 5, late_data_setup fell by 24 to 53 ps, and latch_hold and the glitch bench's hold margin rose by 25 to 47 ps. Glitch and step run again in case 7 on the schematic array at commit 1471b5d put the whole change of settling (2.580 to 2.880 ns) and of glitch (1.258 to 0.565 pV s) on the extraction, and the change of the timing margins on the other changes. Every row that held on the schematic array held on the extracted array. The own-spur misses at 29.69 MHz were new, since no earlier crossing had run the bin-19 record.

The first run also found the startup bench's final current in case 5 (1.951 mA) 2 % below the function bench's full scale (1.990 mA). We have not looked into the difference, which lies between the startup bench's nMOS sink and the function bench's ideal one, and this run reads 1.963 against 2.002 mA.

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
