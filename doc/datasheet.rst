Nansteer datasheet
==================

Nansteer is an 8-bit, 200 MS/s current-steering transmit DAC for SKY130, built for the transmit path of a powerline and field-bus modem. It puts 2 mA of differential full scale into two on-chip 200 Ω loads. Its signal path never touches the p-substrate, so the ground and substrate bounce of a DSP on the same die stays out of the transmit band:

- only pMOS carry signal current, in n-wells on the clean ``avdd``;
- every nMOS sits in deep n-well with its p-well tied to its own source;
- the latches and switch drivers run on their own supply, ``vddl``, and their own rails between ``vlow`` and ``vhigh``;
- the two output branches are placed side by side.

The array has 15 unary cells of 16 units and binary cells of 1, 2, 4 and 8 units, each a cascoded pMOS source with a pMOS switch pair, and is drawn in Magic in common-centroid order. A SystemVerilog decoder with a falling-edge output register drives 19 retiming latches, and a wide-swing cascode bias with a start-up circuit mirrors the reference current into the array.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 22 52

   * - Port
     - Direction
     - Range
     - Use
   * - outp, outn
     - output
     - 0 to 0.50 V
     - differential output across the on-chip loads; code 255 puts all current on outp
   * - iref
     - input
     - 15.7 to 62.75 µA
     - sunk by the chip's reference (8 I_LSB), returned to agnd; sets the full scale from 0.5 to 2 mA; off in power-down. Capacitance from iref to vssb or vsub couples the substrate square onto vbp and fails the substrate row
   * - pd
     - input
     - vddl logic
     - power-down, active high; the chip's reference turns iref off with it
   * - clk
     - input
     - vddl logic
     - 200 MHz sample clock; the latches are transparent while it is high
   * - clkd
     - output
     - vddl logic
     - register clock of the decoder, taken after the latch clock
   * - d[7:0], rst_n
     - input
     - vddd logic
     - offset-binary code and asynchronous reset of the decoder (resets to midscale); pd holds the same reset
   * - avdd
     - supply
     - 1.62 to 1.98 V
     - array, bias pMOS, every signal n-well
   * - vddl
     - supply
     - 1.62 to 1.98 V
     - latches, clock buffer, vlow buffer, drivers, their deep n-wells
   * - vddd
     - supply
     - 1.62 to 1.98 V
     - decoder and its output buffers
   * - agnd, vssl, vssb
     - ground
     - 0 V
     - load returns; latch and driver nMOS; bias nMOS
   * - vsub
     - substrate
     -
     - p-substrate, reached by the well junctions and the array's p-tap ring

Operating range
---------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supplies avdd, vddl, vddd
     - 1.62 V
     - 1.80 V
     - 1.98 V
   * - Junction temperature
     - −40 °C
     - 27 °C
     - 125 °C
   * - Sample rate
     -
     - 200 MS/s
     -
   * - Load on outp and outn, besides the on-chip loads
     -
     - 1 pF
     -
   * - Full scale, set by iref (15.7 to 62.75 µA)
     - 0.5 mA
     - 2 mA
     - 2 mA

The characteristics below hold over the three locked corners: tt (1.8 V, 27 °C), slow (ss, 1.62 V, −40 °C, passives high) and fast (ff, 1.98 V, 125 °C, passives low). The crossings of the ranges (slow and cold at high supply, fast and hot at low supply, passives against transistors) were run once outside CI and hold every row (``doc/crossings.rst``). The substrate row holds with iref sunk by a source returned to agnd (1 pF to agnd on the substrate bench).

Characteristics
---------------

.. list-table::
   :header-rows: 1
   :widths: 20 9 9 9 14 8 18 13

   * - Row
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
     - Bench
   * - full_scale
     - 2.003
     - 2.003
     - 2.003
     - 1.96 to 2.04
     - mA
     - transistors, extracted array
     - function
   * - code_error
     - 0.07388
     - 0.07388
     - 0.08793
     - ≤ 1
     - LSB
     - transistors, extracted array
     - function
   * - inl
     - 0.09752
     - 0.1851
     - 0.3409
     - ≤ 1
     - LSB
     - transistors, extracted array
     - static
   * - dnl
     - 0.1249
     - 0.1642
     - 0.223
     - ≤ 0.5
     - LSB
     - transistors, extracted array
     - static
   * - settling
     - 2.022
     - 2.24
     - 2.712
     - ≤ 4
     - ns
     - transistors, extracted array
     - step
   * - glitch
     - 0.2231
     - 0.5362
     - 0.9138
     - ≤ 10
     - pV s
     - transistors, extracted array
     - glitch
   * - sfdr
     - 57.74
     - 57.74
     - 58.11
     - ≥ 50
     - dBc
     - transistors, extracted array
     - sfdr
   * - substrate
     - 0.1498
     - 0.2177
     - 0.2928
     - ≤ 0.5
     - mV
     - transistors, extracted array
     - substrate
   * - power
     - 6.547
     - 6.547
     - 6.547
     - ≤ 12
     - mW
     - transistors, extracted array
     - power
   * - model_sfdr
     - 0.02227
     - 0.02227
     - 0.1119
     - ≤ 3
     - dB
     - model
     - model
   * - model_sfdr_4096
     - 59.25
     - 64.03
     - 69.17
     - ≥ 56 (stretch)
     - dBc
     - model
     - model_mc
   * - logic_bench
     - 0
     - 0
     - 0
     - ≤ 0
     - count
     - RTL in Icarus
     - logic
   * - logic_reset
     - 0
     - 0
     - 0
     - ≤ 0
     - count
     - RTL in Icarus
     - logic
   * - flow_routing
     - 0
     - 0
     - 0
     - ≤ 0
     - count
     - decoder's flow, routed
     - flow
   * - flow_setup
     - 0.369
     - 0.369
     - 0.369
     - ≥ 0
     - ns
     - decoder's flow, routed
     - flow
   * - flow_hold
     - 0.5265
     - 0.5265
     - 0.5265
     - ≥ 0
     - ns
     - decoder's flow, routed
     - flow
   * - model_own_spur
     - 0.08321
     - 0.08321
     - 0.08321
     - ≤ 3
     - dB
     - model
     - model
   * - model_inl
     - 0.09127
     - 0.09733
     - 0.1053
     - ≤ 1
     - LSB
     - model
     - model_cells
   * - model_dnl
     - 0.1299
     - 0.1381
     - 0.1493
     - ≤ 0.5
     - LSB
     - model
     - model_cells
   * - sfdr_30mhz
     - 56.86
     - 57.07
     - 57.08
     - ≥ 50
     - dBc
     - transistors, extracted array
     - model
   * - own_spur_30mhz
     - -63.56
     - -63.56
     - -60.2
     - ≤ -66
     - dBc
     - transistors, extracted array
     - model
   * - latch_hold
     - 279.1
     - 329
     - 440.7
     - ≥ 100
     - ps
     - transistors, extracted array
     - glitch
   * - late_data_setup
     - 377.5
     - 568.4
     - 654.3
     - ≥ 100
     - ps
     - transistors, extracted array
     - glitch
   * - late_data_glitch
     - 0.2234
     - 0.5363
     - 0.9111
     - ≤ 10
     - pV s
     - transistors, extracted array
     - glitch
   * - vddl_droop
     - 2.42
     - 4.001
     - 6.159
     - ≤ 10
     - mV
     - transistors, extracted array
     - step
   * - vlow_step_droop
     - 3.374
     - 4.009
     - 4.518
     - ≤ 20
     - mV
     - transistors, extracted array
     - step
   * - vlow_power_droop
     - 12.95
     - 12.95
     - 12.95
     - ≤ 20
     - mV
     - transistors, extracted array
     - power
   * - source_headroom
     - 123.5
     - 150.4
     - 159.8
     - ≥ 50
     - mV
     - transistors, extracted array
     - headroom
   * - cascode_headroom
     - 75.46
     - 303.4
     - 538.7
     - ≥ 50
     - mV
     - transistors, extracted array
     - headroom
   * - source_headroom_hot
     - 74.66
     - 
     - 74.66
     - ≥ 50
     - mV
     - transistors, extracted array
     - headroom
   * - cascode_headroom_hot
     - 101.5
     - 
     - 101.5
     - ≥ 50
     - mV
     - transistors, extracted array
     - headroom
   * - standby_current
     - 1.22
     - 1.261
     - 1.87
     - ≤ 10
     - uA
     - transistors, extracted array
     - powerdown
   * - wake_time
     - 480.1
     - 480.1
     - 504.2
     - ≤ 1000
     - ns
     - transistors, extracted array
     - powerdown
   * - wake_time_0p5ma
     - 764.4
     - 868.9
     - 945.4
     - ≤ 1000
     - ns
     - transistors, extracted array
     - powerdown
   * - pd_excursion
     - -1.666
     - -1.612
     - -0.7349
     - ≥ -100
     - mV
     - transistors, extracted array
     - powerdown
   * - full_scale_0p5ma
     - 0.5013
     - 0.5013
     - 0.5013
     - 0.49 to 0.51
     - mA
     - transistors, extracted array
     - headroom
   * - code_error_0p5ma
     - 0.1235
     - 
     - 0.1235
     - ≤ 1
     - LSB
     - transistors, extracted array
     - function
   * - settling_0p5ma
     - 2.715
     - 
     - 2.715
     - ≤ 4
     - ns
     - transistors, extracted array
     - step
   * - sfdr_0p5ma
     - 58.12
     - 58.12
     - 58.12
     - ≥ 50
     - dBc
     - transistors, extracted array
     - sfdr
   * - source_headroom_0p5ma
     - 209.4
     - 248.1
     - 271.2
     - ≥ 50
     - mV
     - transistors, extracted array
     - headroom
   * - cascode_headroom_0p5ma
     - 381
     - 641.9
     - 932.8
     - ≥ 50
     - mV
     - transistors, extracted array
     - headroom
   * - startup_current
     - 1.938
     - 1.986
     - 2.014
     - ≥ 1.9
     - mA
     - transistors, extracted array
     - startup
   * - startup_delay
     - 378.1
     - 378.1
     - 402.6
     - ≤ 500
     - ns
     - transistors, extracted array
     - startup
   * - startup_delay_0p5ma
     - 642.2
     - 678.7
     - 678.7
     - ≤ 1000
     - ns
     - transistors, extracted array
     - startup
   * - array_glitch
     - 0.2229
     - 0.5289
     - 0.9132
     - ≤ 10
     - pV s
     - extracted array alone
     - array_glitch

From the CI run of commit 1fcd893 on 2026-12-26 (``.ci/run`` in a fresh clone beside the lock, with an empty HOME), written out by ``tools/results.py`` from its run folders and set here as a list, with each row's bench added. The array's configuration ended SIGNOFF PASS and the converter's SIGNOFF OPEN, with own_spur_30mhz its only miss, which stands on the pending list. In the final CI run, of commit 8448adb, every row read the same but the model bench's four, whose record now runs in halves on the sfdr deck's own settings: model_sfdr 0.119 to 1.236 dB, model_own_spur 1.487 dB, sfdr_30mhz 56.89 to 58.20 dBc and own_spur_30mhz −62.93 to −61.33 dBc (At the top of the band).

Every figure is the minimum, typical and maximum over the three corners and, where the row draws mismatch, over its samples (12 for inl and dnl, 6 for substrate, 8 for model_sfdr_4096), with the typical figure at tt. "Transistors, extracted array" means the whole circuit in ngspice with the drawn array extracted by Magic (capacitance only) and every other block on its schematic. "Model" means the real-number model, whose parameters come from block runs on the extracted array at the same corner. model_own_spur, model_inl and model_dnl are the project's own rows, judged at tt, and at every corner for the last two. sfdr_30mhz and own_spur_30mhz are the project's rows at the top of the band, from the whole circuit's record at bin 19 that the model bench runs on its fixed mismatch sample (Spur-free range against frequency, At the top of the band).

The static bench and model_mc draw the array's mismatch from the same seeds, because the model's cell run is built from the same fixture as the whole-circuit benches. Over samples 1 to 8 at tt the model's INL lies within 0.0005 LSB of the transistors' static INL, sample by sample (0.0973 against 0.0975 LSB for sample 1, 0.1834 against 0.1836 LSB for sample 8).

The SFDR of a coherent record is limited by its own quantisation. The code sequence of the 128-point record in bin 7 has an SFDR of 57.44 dBc, and that of the 4096-point record in bin 409 (19.97 MHz) 67.40 dBc. Each sample of our records is the mean of the output over its clock period, which weights each code and the one before it, so a record can stand a little above the ceiling of its codes (the ideal model's 4096-point record reads 69.2 to 69.5 dBc). The sfdr row at 57.2 to 57.4 dBc therefore says that the converter is at the ceiling of that record. The own spur says more: the largest spur of the record less its least-squares fit on the present and previous codes and a constant, which takes out quantisation, gain, offset and the linear part of each transition.

Spur-free range against frequency
---------------------------------

The product's main figure is the spur-free range across the band to 30 MHz. ``make sweep`` (commit dba5ba4, 2026-12-25) runs the model on 4096-point records at 16 tone frequencies from 1 to 30 MHz at each corner, on the model benches' fixed mismatch sample, and the whole circuit's 128-point record at three frequencies at tt on the same sample. The model's parameters come from block runs on the extracted array at each corner. The six runs took 635 CPU seconds of simulation and 8.7 minutes of wall time.

.. image:: figures/own_spur_sweep.png

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Tone
     - own spur, tt
     - SFDR, tt
     - own spur, slow
     - SFDR, slow
     - own spur, fast
     - SFDR, fast
   * - 1.03 MHz (bin 21)
     - −75.9
     - 67.5
     - −74.7
     - 67.6
     - −75.3
     - 67.5
   * - 10.01 MHz (bin 205)
     - −69.7
     - 67.9
     - −68.0
     - 66.6
     - −68.9
     - 67.3
   * - 19.97 MHz (bin 409)
     - −66.1
     - 65.3
     - −64.4
     - 63.8
     - −65.2
     - 64.5
   * - 29.93 MHz (bin 613)
     - −64.4
     - 64.4
     - −62.6
     - 62.6
     - −63.4
     - 63.5

Model, 4096-point records, dBc, ceiling 67.40 dBc. Below 10 MHz the own spur stays near the error spur of the cells' current mismatch. Above it the spurs rise with the tone frequency, as the timing term does with the size of each step.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 14 22

   * - Tone, 128-point record at tt
     - own spur, transistors
     - own spur, model
     - SFDR, transistors
     - SFDR, model
     - SFDR ceiling of the codes
   * - 10.94 MHz (bin 7)
     - −69.3
     - −67.8
     - 57.83
     - 56.97
     - 57.44
   * - 20.31 MHz (bin 13)
     - −64.1
     - −65.3
     - 57.90
     - 57.18
     - 57.41
   * - 29.69 MHz (bin 19)
     - −64.0
     - −64.0
     - 57.16
     - 57.12
     - 57.44

Transistors with the extracted array, and the model on the same records, both in dBc. The model lies within 1.5 dB of the transistors' own spur at these three points. The records at bins 7 and 13 ran on the sfdr deck (reltol 4e-3, 100 ps step bound, xtrtol 7), and the one at bin 19 on the row's own deck with xtrtol 3 (Design failures, Record at the top of the band settled). Against the sweep of commit d2d1164, before the array was redrawn, the transistors' own spur at 20.3 and 29.7 MHz fell from −65.3 and −60.7 dBc to −64.1 and −64.0 dBc (the earlier records at reltol 4e-3 with a 50 ps bound).

At the top of the band
~~~~~~~~~~~~~~~~~~~~~~

The rows sfdr_30mhz and own_spur_30mhz come from the 128-point record with a full-scale sine in bin 19 (29.69 MHz), which the model bench runs on the whole circuit at each corner on its fixed mismatch sample (seed 1). The same record gives the model's figures for model_sfdr and model_own_spur. The crossings run the same bench in two cases.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Own spur, transistors
     - Own spur, model
     - SFDR, transistors
     - SFDR, model
   * - tt
     - −64.04
     - −64.03
     - 57.16
     - 57.12
   * - slow
     - −62.26
     - −62.27
     - 57.13
     - 56.99
   * - fast
     - −61.57
     - −62.95
     - 57.01
     - 57.21
   * - slow, −40 °C, 1.98 V (crossing)
     - −63.77
     - −64.79
     - 56.99
     - 57.08
   * - fast, 125 °C, 1.62 V (crossing)
     - −59.56
     - −60.93
     - 57.13
     - 57.17

In dBc, whole circuit with the extracted array, from the row's runs of ``make reference`` on commit dba5ba4 and from ``make crossings`` on the same commit. The CI run of commit 383d559 gave the same figures at the locked corners. Since then the latch drivers' pMOS went to L 0.18 for power-down leakage: the CI run of commit 1fcd893 reads own spur −63.56, −60.20 and −61.52 dBc and SFDR 57.07, 56.86 and 57.08 dBc at tt, slow and fast, and ``make crossings`` on commit 03e9492 −64.08 and −59.59 dBc own spur in the two crossings (README, Results; Crossings of the corners). The reference runs were not repeated on this design. The own spur misses the plan's −66 dBc everywhere, by 2.0 dB at tt and 6.4 dB in the fast, hot crossing at low supply, and stays on the pending list after three recorded attempts (Design failures, Own spur at the top of the band). The SFDR stays at the ceiling of the record's codes (57.44 dBc), which the quantisation spur sets. Before the array was redrawn the same rows read −60.44, −59.45 and −58.25 dBc (CI run of commit 0d0dc3b).

The record runs on the sfdr deck (reltol 4e-3, 100 ps step bound) with xtrtol 3 in place of the deck's 7, because at 7 the switching instants scattered by 6 to 9 ps rms and the own spur moved by up to 3 dB between decks of equal tolerance (Design failures, Record at the top of the band settled). The model bench in CI runs the record in two halves side by side, each from its own operating point after 8 codes of lead-in, on the sfdr deck's own settings (xtrtol 7), which keeps it within its 10 minutes. There halving reltol moves the own spur by 1.41, 2.37 and 0.10 dB at tt, slow and fast, so the CI's figures at bin 19 carry that scatter, and the settled figures are those of the record at xtrtol 3 (Design failures, Model bench past its time limit). ``make reference`` holds the row's deck against a reference at reltol 1e-3 with two step bounds:

.. list-table::
   :header-rows: 1
   :widths: 16 17 17 17 17 16

   * - Corner
     - Reference, 100 ps
     - Reference, 50 ps
     - Bounds apart, dB
     - Row's deck
     - Distance, dB
   * - tt
     - −63.60
     - −63.66
     - 0.06
     - −64.04
     - −0.40
   * - slow
     - −61.50
     - −61.72
     - 0.22
     - −62.26
     - −0.65
   * - fast
     - −61.51
     - −61.59
     - 0.08
     - −61.57
     - −0.02

Own spur in dBc, extracted array, ``make reference`` on commit dba5ba4 (2026-12-25). The references took 181,000 to 194,000 iterations and 291 to 336 CPU seconds each, and the row's record 137,500 to 139,300 iterations. On the design before (commit 410b118) the references read −60.50, −60.32 and −58.36 dBc, and the row's deck at xtrtol 3 lay within 0.14 dB of them, with halving reltol moving it by at most 0.07 dB.

Error budget
------------

``make budget`` (commit d2d1164, before the array was redrawn, and not run again since, ``doc/budget.rst``) splits the model's error into its three sources on the 4096-point record at 19.97 MHz, over 8 mismatch samples at each corner. Each term is the model with that error alone, less the ideal model of the same full scale, and its figures are the INL of its static levels and the largest spur of its error signal. A change of gain or of mean delay falls in the tone's own bin and limits nothing, so the spur is quoted with that bin left out.

.. image:: figures/budget.png

.. list-table::
   :header-rows: 1
   :widths: 14 22 21 21 22

   * - Corner
     - Term
     - INL, LSB, min / typ / max
     - Error spur, dBc, min / typ / max
     - Share of the record
   * - tt
     - mismatch
     - 0.142 / 0.180 / 0.232
     - −74.5 / −72.4 / −67.9
     - INL, and the spurs below 10 MHz
   * - tt
     - output impedance
     - below 3e-6
     - about −155
     - none
   * - tt
     - timing skew
     - 0
     - −68.2 / −62.9 / −60.6
     - the spurs at 20 MHz
   * - tt
     - all
     - 0.142 / 0.180 / 0.232
     - −66.8 / −64.1 / −59.4
     -
   * - slow
     - mismatch
     - 0.156 / 0.199 / 0.256
     - −74.2 / −71.6 / −67.0
     -
   * - slow
     - output impedance
     - about 1e-4
     - about −140
     -
   * - slow
     - timing skew
     - 0
     - −72.6 / −62.0 / −58.4
     -
   * - slow
     - all
     - 0.156 / 0.199 / 0.256
     - −69.7 / −63.3 / −57.3
     -
   * - fast
     - mismatch
     - 0.124 / 0.162 / 0.208
     - −75.7 / −73.4 / −69.1
     -
   * - fast
     - output impedance
     - about 1e-5
     - about −155
     -
   * - fast
     - timing skew
     - 0
     - −64.3 / −61.6 / −60.3
     -
   * - fast
     - all
     - 0.124 / 0.162 / 0.208
     - −63.9 / −62.5 / −59.3
     -

With every term, the SFDR of the record reads 59.0 / 63.7 / 66.2 dBc at tt, 57.0 / 62.9 / 68.3 dBc at slow and 58.9 / 62.2 / 63.6 dBc at fast (min / median / max over the samples), against the codes' ceiling of 67.40 dBc and 69.2 to 69.5 dBc for the ideal model. The stretch goal of 56 dBc at 20 MHz with mismatch holds at every corner. The timing term varies over the samples although mismatch does not enter it directly, because each sample's switching run draws its own mismatch in the replica of each cell size.

The output impedance of the cells (about 34 nS for a unary cell, 30 MΩ, at tt) costs nothing that can be seen. In the difference of the two outputs its error is a loss of gain to first order, and what is left is of second order in R Σg, which is about 1e-4 here. Mismatch sets the INL at every corner.

Switching path at 29.7 MHz
~~~~~~~~~~~~~~~~~~~~~~~~~~

At the top of the band the converter's own spur comes from its switching path. To find which mechanism sets it, we run the 128-point record in bin 19 (29.69 MHz) once as drawn and once with each mechanism removed alone, in copies of the netlists inside the bench (``switchpath/switchpath.toml``, one bench a mechanism), so the product's netlists and benches are unchanged. Every run is the whole circuit with the extracted array and every other block on its schematic, without mismatch, on the row's settled deck (xtrtol 3). The table gives the baseline and the three largest terms of the earlier table, on the design before the array was redrawn and on the design as built.

.. list-table::
   :header-rows: 1
   :widths: 16 30 9 9 9 9

   * - Mechanism
     - Removed in the copy by
     - Before, tt
     - Before, slow
     - As built, tt
     - As built, slow
   * - none (as drawn)
     -
     - −61.73
     - −61.02
     - −64.40
     - −64.83
   * - switch triode
     - both loads returned to a node 0.3 V below agnd, so both outputs sit 0.3 V lower with the same differential signal
     - −63.47 (+1.74)
     - −63.52 (+2.50)
     - −66.19 (+1.79)
     - −64.89 (+0.06)
   * - s-node capacitance
     - every extracted capacitor on s_t0 to s_t14 and s_b0 to s_b3 removed
     - −63.75 (+2.02)
     - −63.12 (+2.10)
     - −65.04 (+0.64)
     - −64.47 (−0.36)
   * - output capacitance
     - the bench's 1 pF a side and every extracted capacitor on outp and outn removed
     - −62.83 (+1.10)
     - −61.80 (+0.78)
     - −65.95 (+1.55)
     - −66.38 (+1.55)

Own spur in dBc, with the gain over the baseline in dB. "Before" is commit 410b118 with the row's deck of xtrtol 3, run as ``signoff sim switchpath/switchpath.toml switchpath_MECHANISM --corner CORNER`` on a copy of that commit (runs of 2026-12-25, 201 to 255 CPU seconds and 134,000 to 137,100 iterations each). "As built" is commit dba5ba4, the same eight runs into ``build/switchpath_new/`` (218 to 249 CPU seconds, 136,600 to 138,700 iterations each). On that deck the baseline before read 2.1 dB less spur at slow than the −58.9 dBc of the earlier table, which ran at xtrtol 7 with a 50 ps bound (``make switchpath`` on commit c3cc3aa; the table is in the project's history), so that figure lay within the solver's scatter.

What the table shows:

- With the cascodes beside the switches the s node lost two thirds of its wiring (17.7 fF a unary cell against 59.1 fF), and the term fell from about 2 dB to under 0.7 dB.
- The on switch is still 132 mV out of triode at tt and 338 mV at slow with its drain at 0.50 V, and the triode copy gains 1.8 dB at tt and nothing at slow.
- The output-capacitance copy gains 1.55 dB at both corners. It also takes the s nodes' capacitance to the buses (2.5 fF of the 17.7 fF).
- No term alone takes the record to −66 dBc, and the terms do not add in dB. The spur is the third harmonic in every run, and copies that made the supplies, rails, latch clock, bias lines, load resistors or load capacitors ideal did not move it (Design failures, Own spur at the top of the band).

The plan's budget for the switching path, on the design as built:

.. list-table::
   :header-rows: 1
   :widths: 36 28 36

   * - Budget
     - Figure
     - Met
   * - s node at most 20 fF a unary cell, equal within 10 %
     - 17.7 fF, within 0.1 %
     - yes
   * - on switch at least 100 mV out of triode at outp = 0.50 V, every corner
     - 132, 338 and −122 mV at tt, slow and fast; 55 mV at slow and 125 °C
     - no, at fast and at slow and hot
   * - off-going gate edge at most 150 ps at slow
     - 321 ps (188 ps at tt)
     - no
   * - cell-to-cell delay spread at most 5 ps
     - 0.03 and 0.05 ps at tt and slow
     - yes

The s-node and delay-spread figures are from the extracted array (baseline runs above), the switch margins from the headroom bench's probe switch with its drain at 0.50 V (``signoff sim signoff/nansteer.toml headroom``, dba5ba4), and the gate edge is the mean 10 to 90 % rise of the unary cells' gates in the baseline runs. A vlow that tracks the switch's VSG below 0.65 avdd met the switch line at every corner and crossing (attempt 1), and 24 µm switches with 12 µm pull-ups met the edge line, but neither lowered the own spur, and the tracking vlow took the model 4 dB from the transistors (Design review, R23 and R24).

Power-down
----------

pd is vddl logic, high in power-down, and goes to the decoder and to pd_control, a block beside the bias. In power-down:

- the bias parks vbp and vbc at avdd (pMOS of W/L 2/1), so every source, cascode and the vlow reference branch are off, and the outputs sit at agnd through the loads;
- the start-up is held off: x at vssb, and its pull-up Mxp's path open;
- the vlow follower's gate is held at vssl, so its 1.0 mA through the 16 resistors stops, and vlow falls to vssl;
- the clock buffer's input is held high (clk_g = clk or pd), so the clock buffer stops with ck and clkd high and the latches open on the decoder's code, which pd holds at its reset (midscale);
- the chip's reference turns iref off.

Wake sequence. When pd falls, pdb rises one gate delay before pda falls, so the parks let go before the start-up may act. The clock buffer runs again on the next clk edge, and the decoder leaves reset and loads d on the next falling clkd. iref ramps back (50 ns on the bench). Mxp lifts x, the start-up pulls vbp and vbc down until the vbc branch carries Mxp's current (0.7 to 2.0 µA over corners), and then lets go; the replica settles vbp as its 37 pF against its gm. At 0.5 mA the start-up overshoots first and the wake ends on that tail, whose time constant read about 160 ns at fast (from the wake's waveform, 33 to 3.8 LSB in 350 ns).

The powerdown bench starts in power-down from its operating point, which is the state that any length of power-down leaves, since the parks hold the bias lines and every other node has settled. pd falls at 100 ns with code 255 held at the latch inputs and the clock held high, and rises again at 1.9 µs to the end of the run at 3.25 µs. The standby current is the mean over the last microsecond, with the clock running at the macro's pin for the last 20 periods, and is the larger of what avdd, vddl and vddd deliver and what agnd, vssl, vssd and vssb with vsub return. The bench's clock buffer stands for the chip's clock tree and has its own supply. The wake runs from pd's fall to the output's last exit from 0.5 LSB of its full scale, which is read 15 to 5 ns before pd rises again and must have held for 300 ns before.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Row
     - tt
     - slow
     - fast
     - Limit
     - Unit
   * - standby_current
     - 1.261
     - 1.22
     - 1.87
     - ≤ 10
     - µA
   * - wake_time (2 mA)
     - 480.1
     - 490.9
     - 504.2
     - ≤ 1000
     - ns
   * - wake_time_0p5ma
     - 868.9
     - 764.4
     - 945.4
     - ≤ 1000
     - ns
   * - pd_excursion
     - -1.612
     - -0.7349
     - -1.666
     - ≥ −100
     - mV

From the CI run of commit 1fcd893 (2026-12-26, ``.ci/run`` in a fresh clone beside the lock, with an empty HOME), whole circuit with the extracted array and every other block on its schematic. On the same deck and circuits before the power-down devices moved into pd_control, halving the step bound at fast and 0.5 mA moved the wake from 946 to 944 ns, and halving reltol, abstol and chgtol with it to 940 ns (copies of the deck by hand). Before the leaking pMOS went to L 0.18 the standby current read 22.8 µA at fast (Design failures, Latch drivers leaking in power-down).

Full-scale adjust
-----------------

The full scale is 2 mA × iref / 62.75 µA from 15.7 to 62.75 µA of iref, 0.5 to 2 mA. The start-up lets go at a fixed current of its own, 0.7 to 2.0 µA in the vbc branch over corners, at most 13 % of the lowest iref: with iref at zero it holds 0.023, 0.042 and 0.065 mA of full scale at slow, tt and fast (headroom bench at iref_dc = 0, by hand). vlow is a replica of the reference current through a resistor, so it falls with the current (0.028 V at 0.5 mA at tt), and the on switch and the cascode keep their margins.

The rows at 0.5 mA:

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 16 14

   * - Row
     - tt
     - slow
     - fast
     - Limit
     - Unit
   * - full_scale_0p5ma
     - 0.5013
     - 
     - 
     - 0.49 to 0.51
     - mA
   * - code_error_0p5ma
     - 
     - 0.1235
     - 
     - ≤ 1
     - LSB
   * - settling_0p5ma
     - 
     - 2.715
     - 
     - ≤ 4
     - ns
   * - sfdr_0p5ma
     - 58.12
     - 
     - 
     - ≥ 50
     - dBc
   * - source_headroom_0p5ma
     - 248.1
     - 209.4
     - 271.2
     - ≥ 50
     - mV
   * - cascode_headroom_0p5ma
     - 641.9
     - 381
     - 932.8
     - ≥ 50
     - mV
   * - startup_delay_0p5ma
     - 678.7
     - 642.2
     - 678.1
     - ≤ 1000
     - ns
   * - wake_time_0p5ma
     - 868.9
     - 764.4
     - 945.4
     - ≤ 1000
     - ns

From the CI run of commit 1fcd893 (2026-12-26, ``.ci/run`` in a fresh clone beside the lock, with an empty HOME), whole circuit with the extracted array and every other block on its schematic. A blank cell is a corner at which the row is not judged: the plan holds full scale and SFDR at 0.5 mA at tt and code error and settling at slow.

INL and DNL over the static bench's 12 mismatch samples at tt, worst of the samples, and the full scale from the headroom bench's operating points at codes 255 and 0 (``make adjust``; on commit 58630d5, whose circuits and mismatch sample are those of 1fcd893 but which lacks the 1 TΩ shunt and avdd's 1 ns corner; the static runs took the recipe's settings two at a time):

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - iref, uA
     - full scale, mA
     - INL, LSB (worst of 12)
     - DNL, LSB (worst of 12)
   * - 15.7
     - 0.5013
     - 0.561
     - 0.363
   * - 31.4
     - 1.0026
     - 0.450
     - 0.292
   * - 62.75
     - 2.0031
     - 0.341
     - 0.223

The mismatch grows as the overdrive falls, and INL goes from 0.341 LSB at 2 mA to 0.561 LSB at 0.5 mA. The full scale lies within +0.15 to +0.18 % of the line through the origin and 2 mA at 62.75 µA.

.. image:: figures/full_scale_iref.png

Curves
------

The spectrum of the sfdr bench's 128-point record at tt, whole circuit with the extracted array (CI run of commit 1fcd893, 57.74 dBc):

.. image:: figures/spectrum_tt.png

INL and DNL of the static bench's sample with the largest INL, at tt, whole circuit with the extracted array:

.. image:: figures/inl_dnl.png

The full-scale step and the midscale major-carry glitch at tt, whole circuit with the extracted array:

.. image:: figures/step_glitch.png

The drawn current-cell array (``make figure``):

.. image:: figures/array_layout.png

Full scale against iref at tt, operating points of the whole circuit (``make adjust``):

.. image:: figures/full_scale_iref.png

The spectrum, the INL and DNL (sample 3 of 12, INL 0.341 LSB and DNL 0.223 LSB) and the step and glitch were drawn by ``nansteer.plot`` from the sfdr, static, step and glitch run folders of the CI run of commit 1fcd893. The error budget's figure is from ``make budget`` on commit d2d1164, before the array was redrawn. The full scale against iref is from ``make adjust`` on commit 58630d5 (Full-scale adjust).

Noise
-----

No noise figure is given. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the clocked output could only be an estimate from ``.noise`` at a held code, and we have not made one.

Open items
----------

- The design review's budget for Δ(avdd − vbp) under the substrate square, 0.05 mV, is missed on the extracted array (0.055 to 0.059 mV), while the substrate row it serves holds with twice its margin. Three attempts are recorded in Design failures.
- The on switch sits within 12 mV of triode at fast at code 255, and 32 mV inside it at the fast and hot crossing at low supply. No row judges the switch, and the glitch and settling rows hold there.
- The model has one set of timing figures for each cell size, so the skew between unary cells from their wiring is not in it.
- The model has no power-down and is made at iref 62.75 µA only (Real-number model, What the model does not cover). Power-down and the rows at 0.5 mA come from the whole circuit.
- The wake at 0.5 mA ends on the start-up's overshoot and its 160 ns tail, and reads 945 ns at fast against 1 µs; a weaker start-up pull that shortened it at the locked corners read 1020 ns in the fast and hot crossing at low supply and lengthened the start-up at 2 mA past 500 ns in the slow and hot crossing (Design failures, Wake at 0.5 mA and the start-up's pull). The start-up at 2 mA reads 478.7 ns in that crossing, against the project's 500 ns.
- The plan's budget for the switching path is missed in two lines: the on switch with its drain at 0.50 V is 122 mV inside triode at fast, and the off-going switch gate rises in 321 ps at slow (at most 150 ps). own_spur_30mhz reads −64.04, −62.26 and −61.57 dBc at tt, slow and fast against the plan's −66 dBc, and stands on the pending list after three recorded attempts (Spur-free range against frequency, At the top of the band, and Error budget, Switching path at 29.7 MHz).
