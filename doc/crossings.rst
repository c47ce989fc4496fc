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

The junction multipliers of each case are those of the locked corner with the same process. Every case runs headroom (bias, array and load), startup (bias start-up), step (decap, vlow_buffer, latch_driver and clock_buffer) and glitch (latch timing and midscale glitch). Cases 3 and 5 add the function bench, for full scale and the code error, and cases 1 and 2 add the model bench, whose full-scale record of the whole circuit in bin 19 (29.69 MHz), at the top of the band, gives sfdr_30mhz and own_spur_30mhz as it does for the converter. Since commit fc83975 the glitch bench, which every case runs, reads latch_hold in place of the function bench.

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

The figures below come from one ``make crossings`` run on 2026-12-25 of commit dba5ba4, on the whole circuit with the array extracted by Magic and every other block on its schematic. The ``cells.spice`` of each of the 46 run folders holds the array "extracted by Magic". signoff still prints each row as "met on the schematic" or "missed on the schematic", because the other blocks are schematics. Misses are in bold.

Every row holds in every case except own_spur_30mhz, which misses in both cases that run it (see Own spur at 29.69 MHz below). The two rows at 29.69 MHz come from the model bench of the same run, whose bin-19 record runs on the model benches' fixed mismatch sample (seed 1) at reltol 4e-3 and xtrtol 3 with a 100 ps step bound. latch_hold is read by the glitch bench in every case, and the function bench of cases 3 and 5 gives code_error and full_scale. full_scale, source_headroom_hot and cascode_headroom_hot are the converter's rows that the crossings take along, and the two hot rows give each case at 125 C.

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
     - 2.168
     - 2.074
     - 2.079
     - 2.195
     - 2.041
     - 2.133
     - 2.709
     - step
   * - glitch, pV s
     - ≤ 10
     - 0.678
     - 0.512
     - 0.780
     - 0.384
     - 0.791
     - 0.327
     - 0.318
     - glitch
   * - late_data_setup, ps
     - ≥ 100
     - 602.2
     - 613.0
     - 695.9
     - 503.1
     - 649.8
     - 545.8
     - 503.1
     - glitch
   * - late_data_glitch, pV s
     - ≤ 10
     - 0.677
     - 0.511
     - 0.775
     - 0.385
     - 0.781
     - 0.324
     - 0.320
     - glitch
   * - code_error, LSB
     - ≤ 1
     -
     -
     - 0.091
     -
     - 0.076
     -
     -
     - function
   * - latch_hold, ps
     - ≥ 100
     - 321.2
     - 326.9
     - 252.9
     - 438.7
     - 292.6
     - 365.9
     - 438.6
     - glitch
   * - full_scale, mA
     - 1.96 to 2.04
     -
     -
     - 2.005
     -
     - 2.002
     -
     -
     - function
   * - sfdr_30mhz, dBc
     - ≥ 50
     - 56.99
     - 57.13
     -
     -
     -
     -
     -
     - model
   * - own_spur_30mhz, dBc
     - ≤ -66
     - **-63.77**
     - **-59.56**
     -
     -
     -
     -
     -
     - model
   * - source_headroom, mV
     - ≥ 50
     - 142.1
     - 144.3
     - 200.8
     - 77.1
     - 141.1
     - 157.9
     - 74.7
     - headroom
   * - cascode_headroom, mV
     - ≥ 50
     - 396.1
     - 209.3
     - 498.0
     - 139.5
     - 140.6
     - 467.2
     - 101.5
     - headroom
   * - source_headroom_hot, mV
     - ≥ 50
     - 91.7
     - 144.3
     - 158.0
     - 77.1
     - 113.8
     - 130.0
     - 74.7
     - headroom
   * - cascode_headroom_hot, mV
     - ≥ 50
     - 422.2
     - 209.3
     - 491.0
     - 139.5
     - 151.1
     - 478.4
     - 101.5
     - headroom
   * - startup_current, mA
     - ≥ 1.9
     - 1.990
     - 1.984
     - 1.996
     - 1.975
     - 1.963
     - 2.002
     - 1.974
     - startup
   * - startup_delay, ns
     - ≤ 500
     - 310.0
     - 392.1
     - 296.5
     - 411.6
     - 341.5
     - 287.2
     - 412.2
     - startup
   * - vddl_droop, mV
     - ≤ 10
     - 2.56
     - 2.24
     - 4.26
     - 2.12
     - 4.31
     - 2.21
     - 2.37
     - step
   * - vlow_step_droop, mV
     - ≤ 20
     - 4.69
     - 3.53
     - 5.02
     - 3.28
     - 4.83
     - 3.38
     - 3.20
     - step

The headroom runs also printed these figures, which no row judges. They give the on switch of t14, a unary cell on outp at code 255, at the run's own output voltage and again with its drain at 0.50 V, the top of the output range. A negative margin puts the switch inside triode and is in bold.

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
     - 438.3
     - **-32.1**
     - 236.6
     - 163.4
     - 210.8
     - 251.6
     - 74.0
   * - the same at 125 C, mV
     - 121.2
     - **-32.1**
     - **-76.0**
     - 163.4
     - 21.3
     - 64.7
     - 74.0
   * - the same with its drain at 0.50 V, mV
     - 385.6
     - **-167.1**
     - 185.9
     - 26.4
     - 115.1
     - 156.3
     - 54.8
   * - the same at 0.50 V and 125 C, mV
     - 103.2
     - **-167.1**
     - **-91.7**
     - 26.4
     - **-53.7**
     - **-9.6**
     - 54.8
   * - outp at code 255, V
     - 0.443
     - 0.361
     - 0.445
     - 0.359
     - 0.400
     - 0.401
     - 0.477
   * - vlow, V
     - 0.117
     - 0.095
     - 0.117
     - 0.095
     - 0.106
     - 0.105
     - 0.126

In case 2 (ff, 125 C, 1.62 V) the on switch is 32.1 mV inside triode at code 255, against 33.7 mV in the previous run, and 167.1 mV inside with its drain at 0.50 V. Case 3 made hot (ff, 125 C, 1.98 V, passives high) puts it 76.0 mV inside. With the drain at 0.50 V and 125 C, the switch is also inside triode in cases 3, 5 and 6. No row judges the switch. Settling and glitch hold in case 2, which is the case with the larger own spur at 29.69 MHz. sfdr at bin 7 and static were not run in any case.

Run time
~~~~~~~~

The 46 ngspice runs used 1834 CPU seconds, 1 049 373 Newton iterations and 357 408 transient time points by the decks' own count, which ``make crossings`` sums at its end. The whole target took 2054 s of user and 35 s of system time (``/usr/bin/time``), which includes signoff's extraction of the array for each bench and case, in 17 min 27 s of wall time. Other simulations shared the machine's 8 cores during the run (load average 4 to 7), so the CPU seconds are high by an unknown share, while the iteration counts do not depend on the load.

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
     - 605.9
     - 341 675
     - 120 317
   * - model
     - 2
     - 521.0
     - 305 823
     - 95 852
   * - step
     - 7
     - 448.0
     - 264 145
     - 90 676
   * - startup
     - 7
     - 117.3
     - 62 108
     - 29 099
   * - function
     - 2
     - 113.5
     - 73 276
     - 21 464
   * - headroom
     - 14
     - 28.3
     - 2 346
     - 0
   * - all
     - 46
     - 1834.0
     - 1 049 373
     - 357 408

The longest runs were the model bench in case 1 (283.4 s, 167 317 iterations) and in case 2 (237.6 s, 138 506 iterations), of which the bin-19 record took 258.7 and 224.6 s. The model bench's count also holds its operating point and its switch run. The longest of the other runs was step in case 1 (69.6 s). headroom is an operating point, so it has no time points.

The iterations rose by 4.4 % against the previous run. The two model runs took 305 823 iterations, against 177 846 for the two model runs of commit 0d0dc3b at the deck's xtrtol of 7. The function runs took 73 276 against 131 899, and the step runs 264 145 against 292 989. The CPU seconds of the two runs cannot be compared, since the previous run shared the machine at a load average of 11 to 20.

Own spur at 29.69 MHz
---------------------

own_spur_30mhz misses its budget of -66 dBc in both cases that run the bin-19 record, with -63.77 dBc in case 1 and -59.56 dBc in case 2 (model bench of this run, the model benches' fixed mismatch sample, reltol 4e-3 and xtrtol 3 with a 100 ps step bound). The converter's model bench on the same commit, run by hand with ``signoff sim signoff/nansteer.toml model --corner CORNER``, gives -64.04, -62.26 and -61.57 dBc at tt, slow and fast, so the budget is missed at every locked corner as well. Case 1 is 0.27 dB worse than tt and 1.51 dB better than slow. Case 2 is 2.01 dB worse than fast and 4.48 dB worse than tt. The previous run, on commit 0d0dc3b, read -61.18 and -56.75 dBc in the two cases, so case 1 gained 2.59 dB and case 2 gained 2.81 dB.

sfdr_30mhz holds at 56.99 and 57.13 dBc, near the 57.44 dBc ceiling of the record's own codes. The model's rows hold in both cases. Its own spur lies 1.02 and 1.37 dB from the transistors' (model_own_spur, at most 3 dB), and its SFDR 0.09 and 0.04 dB (model_sfdr). own_spur_30mhz stays on the pending list (Design failures, Own spur at the top of the band).

What changed since the last run
-------------------------------

The previous run was ``make crossings`` on commit 1471b5d, with the rows at 29.69 MHz from the model bench in cases 1 and 2 on commit 0d0dc3b. Since then the current-cell array has been redrawn. Each cell has one cascode (pfet_01v8_lvt, L 0.5, 6 µm a unit) directly above its own switch pair, so the common source of the pair (s node) is a short strap of 17.7 fF in every unary cell of the extracted array, against 47.6 to 71.4 fF before. The long tracks from the quarter sources now load the node between the sources and the cascode (a node). The bias reference is two of the array's quarter sources (W/L 32/2) and two cascode fingers of 24/0.5, in place of one 64/2 source and one 48/0.5 cascode. The bin-19 record runs at xtrtol 3 (Design failures, Record at the top of the band settled), and the model's block runs carry the capacitance of each cell's source track. vlow_buffer, latch_driver, clock_buffer, load and decap are as before. The headroom deck now also reads the on switch with its drain at 0.50 V, and its cascode probe is one finger of the cell's cascode.

Every row that held in the previous run holds in this one. These figures moved most:

- own_spur_30mhz gained 2.59 dB in case 1 and 2.81 dB in case 2, while sfdr_30mhz fell by 1.05 and 0.75 dB, to 56.99 and 57.13 dBc.
- glitch and late_data_glitch fell most in the two slow cases at 125 C and 1.62 V, from 0.565 to 0.318 pV s in case 7 (44 %) and from 0.551 to 0.384 pV s in case 4 (30 %). They fell by 11 to 17 % in cases 2 and 6 and rose by 7 to 10 % in cases 1, 3 and 5.
- settling fell by 0.08 to 0.18 ns (4 to 8 %) in every case, most in cases 2 and 7 (2.250 to 2.074 ns and 2.880 to 2.709 ns).
- full_scale fell from 2.023 to 2.005 mA in case 3 and from 2.015 to 2.002 mA in case 5, and startup_current by 0.4 to 0.9 % in every case. Operating points of the whole circuit at tt, on a copy whose reference was made of the same quarter devices, gave a similar fall of 0.7 % (Design failures, Full scale set by the width of the bias reference).
- vddl_droop rose from 3.54 to 4.26 mV in case 3 and moved by 0.07 mV or less elsewhere.
- late_data_setup rose by 7.4 and 7.5 ps in cases 4 and 7 and by under 1 ps elsewhere. The glitch bench's hold margin fell from 297.9 to 292.6 ps in case 5 and moved by 1.6 ps or less elsewhere.
- The headroom margins rose by 1.0 to 1.5 mV (source) and 1.4 to 2.7 mV (cascode), and the on switch's margin by 1.2 to 2.7 mV. startup_delay and vlow_step_droop moved by 0.6 ns and 0.03 mV at most.

No run here separates the redrawn array from the new bias reference, and the rows at 29.69 MHz also carry the record's new xtrtol.

Three earlier ``make crossings`` runs, all on 2026-12-25, came before this one. Their tables are in the project's history, in this note as it stands at commit 410b118.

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
