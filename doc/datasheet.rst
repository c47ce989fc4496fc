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
     - 62.75 µA
     - sunk by the chip's reference (8 I_LSB)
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
     - offset-binary code and asynchronous reset of the decoder (resets to midscale)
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

The characteristics below hold over the three locked corners: tt (1.8 V, 27 °C), slow (ss, 1.62 V, −40 °C, passives high) and fast (ff, 1.98 V, 125 °C, passives low). The crossings of the ranges (slow and cold at high supply, fast and hot at low supply, passives against transistors) were run once outside CI and hold every row (``doc/crossings.rst``).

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
     - 2.017
     - 2.017
     - 2.017
     - 1.96 to 2.04
     - mA
     - transistors, extracted array
     - function
   * - code_error
     - 0.07269
     - 0.07269
     - 0.08327
     - ≤ 1
     - LSB
     - transistors, extracted array
     - function
   * - inl
     - 0.1425
     - 0.1863
     - 0.317
     - ≤ 1
     - LSB
     - transistors, extracted array
     - static
   * - dnl
     - 0.1017
     - 0.1564
     - 0.2543
     - ≤ 0.5
     - LSB
     - transistors, extracted array
     - static
   * - settling
     - 2.026
     - 2.161
     - 2.54
     - ≤ 4
     - ns
     - transistors, extracted array
     - step
   * - glitch
     - 0.3629
     - 0.5301
     - 0.8568
     - ≤ 10
     - pV·s
     - transistors, extracted array
     - glitch
   * - sfdr
     - 56.88
     - 57.43
     - 57.43
     - ≥ 50 (codes' ceiling 57.44)
     - dBc
     - transistors, extracted array
     - sfdr
   * - substrate
     - 0.1758
     - 0.2191
     - 0.3056
     - ≤ 0.5
     - mV
     - transistors, extracted array
     - substrate
   * - power
     - 6.531
     - 6.531
     - 6.531
     - ≤ 12
     - mW
     - transistors, extracted array
     - power
   * - model_sfdr
     - 0.05487
     - 0.05487
     - 0.2962
     - ≤ 3
     - dB
     - model
     - model
   * - model_sfdr_4096
     - 59.01
     - 64.27
     - 66.18
     - ≥ 56, stretch (codes' ceiling 67.40)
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
     - 0.372
     - 0.372
     - 0.372
     - ≥ 0
     - ns
     - decoder's flow, routed
     - flow
   * - flow_hold
     - 0.5275
     - 0.5275
     - 0.5275
     - ≥ 0
     - ns
     - decoder's flow, routed
     - flow
   * - model_own_spur
     - 1.24
     - 1.24
     - 1.24
     - ≤ 3
     - dB
     - model
     - model
   * - model_inl
     - 0.1628
     - 0.1839
     - 0.2043
     - ≤ 1
     - LSB
     - model
     - model_cells
   * - model_dnl
     - 0.1175
     - 0.1245
     - 0.1321
     - ≤ 0.5
     - LSB
     - model
     - model_cells
   * - sfdr_30mhz
     - 57.22
     - 57.64
     - 57.64
     - ≥ 50 (codes' ceiling 57.44)
     - dBc
     - transistors, extracted array
     - model
   * - own_spur_30mhz
     - -60.44
     - -60.44
     - -58.25
     - ≤ -66
     - dBc
     - transistors, extracted array
     - model
   * - latch_hold
     - 276.9
     - 325.5
     - 420.5
     - ≥ 100
     - ps
     - transistors, extracted array
     - glitch
   * - late_data_setup
     - 433
     - 613.7
     - 681
     - ≥ 100
     - ps
     - transistors, extracted array
     - glitch
   * - late_data_glitch
     - 0.3637
     - 0.5348
     - 0.8562
     - ≤ 10
     - pV·s
     - transistors, extracted array
     - glitch
   * - vddl_droop
     - 2.002
     - 2.473
     - 3.735
     - ≤ 10
     - mV
     - transistors, extracted array
     - step
   * - vlow_step_droop
     - 3.436
     - 4.065
     - 4.528
     - ≤ 20
     - mV
     - transistors, extracted array
     - step
   * - vlow_power_droop
     - 12.67
     - 12.67
     - 12.67
     - ≤ 20
     - mV
     - transistors, extracted array
     - power
   * - source_headroom
     - 122.4
     - 149.1
     - 158.3
     - ≥ 50
     - mV
     - transistors, extracted array
     - headroom
   * - cascode_headroom
     - 73.66
     - 301.5
     - 536
     - ≥ 50
     - mV
     - transistors, extracted array
     - headroom
   * - source_headroom_hot
     - 73.59
     -
     - 73.59
     - ≥ 50
     - mV
     - transistors, extracted array
     - headroom
   * - cascode_headroom_hot
     - 99.79
     -
     - 99.79
     - ≥ 50
     - mV
     - transistors, extracted array
     - headroom
   * - startup_current
     - 1.951
     - 1.999
     - 2.028
     - ≥ 1.9
     - mA
     - transistors, extracted array
     - startup
   * - startup_delay
     - 68.08
     - 150
     - 286.5
     - ≤ 500
     - ns
     - transistors, extracted array
     - startup
   * - array_glitch
     - 0.3647
     - 0.5333
     - 0.861
     - ≤ 10
     - pV·s
     - extracted array alone
     - array_glitch (array configuration)

From the CI run of commit 0d0dc3b on 2026-12-25 (``.ci/run`` in a fresh clone made by ``mktemp -d``), written out by ``tools/results.py`` from its run folders and set here as a list. The array's configuration ended SIGNOFF PASS and the converter's SIGNOFF OPEN, with own_spur_30mhz its only miss, which stands on the pending list.

Every figure is the minimum, typical and maximum over the three corners and, where the row draws mismatch, over its samples (12 for inl and dnl, 6 for substrate, 8 for model_sfdr_4096), with the typical figure at tt. "Transistors, extracted array" means the whole circuit in ngspice with the drawn array extracted by Magic (capacitance only) and every other block on its schematic. "Model" means the real-number model, whose parameters come from block runs on the extracted array at the same corner. model_own_spur, model_inl and model_dnl are the project's own rows, judged at tt, and at every corner for the last two. sfdr_30mhz and own_spur_30mhz are the project's rows at the top of the band, from the whole circuit's record at bin 19 that the model bench runs on its fixed mismatch sample (Spur-free range against frequency, At the top of the band).

The static bench and model_mc draw the array's mismatch from the same seeds, because the model's cell run is built from the same fixture as the whole-circuit benches. Over samples 1 to 8 at tt the model's INL lies within 0.0004 LSB of the transistors' static INL, sample by sample (0.1839 against 0.1837 LSB for sample 1, 0.2316 against 0.2319 LSB for sample 8).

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

The rows sfdr_30mhz and own_spur_30mhz come from the 128-point record with a full-scale sine in bin 19 (29.69 MHz), which the model bench runs on the whole circuit at each corner on its fixed mismatch sample (seed 1), on the sfdr deck with its reltol of 4e-3 and 100 ps step bound. The same record gives the model's figures for model_sfdr and model_own_spur. The crossings run the same bench in two cases.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Own spur, transistors
     - Own spur, model
     - SFDR, transistors
     - SFDR, model
   * - tt
     - −60.44
     - −59.20
     - 57.64
     - 57.70
   * - slow
     - −59.45
     - −57.99
     - 57.22
     - 57.52
   * - fast
     - −58.25
     - −58.20
     - 57.53
     - 57.65
   * - slow, −40 °C, 1.98 V (crossing)
     - −61.18
     - −59.36
     - 58.04
     - 57.74
   * - fast, 125 °C, 1.62 V (crossing)
     - −56.75
     - −56.89
     - 57.88
     - 56.47

In dBc. The locked corners are from the CI run of commit 0d0dc3b, the crossings from ``crossings/run.sh slow_cold_high.model`` and ``fast_hot_low.model`` on the same commit, whole circuit with the extracted array. The own spur misses the plan's −66 dBc everywhere, by 5.6 dB at tt and 9.3 dB in the fast, hot crossing at low supply, while the SFDR stays at the ceiling of the record's codes (57.44 dBc), which the quantisation spur sets. Halving the record's tolerance to 2e-3 moved the own spur at tt from −60.44 to −60.96 dBc, and 1e-3 gave −60.50 dBc.

Error budget
------------

``make budget`` (commit d2d1164, ``doc/budget.rst``) splits the model's error into its three sources on the 4096-point record at 19.97 MHz, over 8 mismatch samples at each corner. Each term is the model with that error alone, less the ideal model of the same full scale, and its figures are the INL of its static levels and the largest spur of its error signal. A change of gain or of mean delay falls in the tone's own bin and limits nothing, so the spur is quoted with that bin left out.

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

At the top of the band the converter's own spur comes from its switching path. On the 128-point record with a full-scale sine in bin 19 (29.69 MHz), without mismatch, it read −61.5 dBc at tt and −58.9 dBc at slow in these runs. To find which mechanism sets it, we ran the same record once as drawn and once with each mechanism removed alone. Each removal is made on a copy of the netlists inside the bench, so the product's netlists and benches are unchanged. Every run is the whole circuit with the extracted array and every other block on its schematic, on the corner header's own mismatch setting, which draws no mismatch at tt or slow. The mismatch row therefore adds mismatch at the header's seed, and its improvement is what removing it again would give. The rows are ranked by the mean of their improvements at the two corners.

.. list-table::
   :header-rows: 1
   :widths: 15 29 9 9 10 14 14

   * - Mechanism
     - Removed in the copy by
     - Own spur, tt, dBc
     - Own spur, slow, dBc
     - Improvement, tt / slow, dB
     - Budget
     - As drawn, tt / slow
   * - none (as drawn)
     -
     - −61.5
     - −58.9
     -
     -
     -
   * - switch triode
     - both loads returned to a node 0.3 V below agnd, so both outputs sit 0.3 V lower with the same differential signal
     - −63.9
     - −62.1
     - +2.5 / +3.2
     - on switch ≥ 100 mV out of triode at outp = 0.50 V
     - 133 / 339 mV (428 / 634 mV in the copy)
   * - s-node capacitance
     - every extracted capacitor on s_t0 to s_t14 and s_b0 to s_b3 removed
     - −64.8
     - −61.2
     - +3.4 / +2.3
     - ≤ 20 fF a unary cell, equal within 10 %
     - 59.1 fF mean, 47.6 to 71.4 fF (40 %)
   * - output capacitance
     - the bench's 1 pF a side and every extracted capacitor on outp and outn removed
     - −63.3
     - −60.9
     - +1.8 / +2.0
     -
     -
   * - off-going gate edge
     - latch_driver with M15 and M17 at W = 12 µm (2 drawn), M11 and M13 at 4 µm (1.5) and M12 and M14 at 1 µm (0.75)
     - −62.7
     - −58.8
     - +1.2 / −0.1
     - ≤ 150 ps at slow
     - 193 / 319 ps (107 / 143 ps in the copy)
   * - cell-to-cell delay spread
     - the extracted s-node, gp and gn capacitance of every unary cell scaled to the unary cells' mean
     - −61.8
     - −58.7
     - +0.4 / −0.2
     - ≤ 5 ps
     - 1.3 / 2.1 ps
   * - vlow and vhigh rails
     - the vlow buffer's outputs moved off the rails, which ideal sources to ground hold at the buffer's levels at code 255
     - −60.5
     - −59.5
     - −0.9 / +0.5
     -
     -
   * - device mismatch, added
     - MC_MM_SWITCH set to 1 in the corner header, seed 1 as given
     - −60.7
     - −60.3
     - +0.8 / −1.4
     -
     -

From ``make switchpath`` on commit c3cc3aa (2026-12-25), extracted array and every other block on its schematic. The 16 runs went three at a time and took 4389 CPU seconds of simulation in all (195 to 313 s a run, with two other jobs on the machine), and each record took 85,200 to 88,600 iterations and 25,700 to 26,800 time points. The 14 runs that an earlier run of the target (commit 696b73d) also finished gave the same figures and the same iteration counts.

The figures beside the budget were made as follows:

- The switch margin is the headroom bench's operating point at code 255 (probe copy of t14's on switch), run inside each bench on the same copies. outp sits at 0.403 V at tt and 0.446 V at slow there, so the table gives the margin less the distance to 0.50 V (230 and 393 mV before that step). The fast corner, where the switch is within 10 mV of triode, was not run.
- The edge is the 10 to 90 % rise of gp_t7 and gn_t7 in the record itself, the median over the record's edges. The on-going edge takes 71 and 90 ps at tt and slow (75 and 99 ps in the copy). The latch_driver block testbench, run on the copy's subcircuit outside ``make blocks``, gives 82 and 109 ps with the gate crossing at 0.117 and 0.102 V, against 208 and 327 ps and 0.134 and 0.107 V as drawn.
- The delay spread is the largest difference, over both directions, in the equal-area delay of 15 unary cells, each a latch driver, source, cascode and switch pair carrying its own cell's extracted s-node and gate capacitance to avdd, outputs held at 0.2 V, as the model's switching run builds them. The coupling between neighbouring s nodes (15 fF between s_t0 and s_t1) is lumped to avdd there.
- The s-node figure is the total of the extracted capacitors on each unary cell's s net, without the devices' junctions, from the array's extracted netlist.

What the table shows:

- The s-node capacitance and the triode row each take 2.3 to 3.4 dB, and the output capacitance about 2 dB. These three set the spur at both corners.
- The triode row gains although the on switch is 133 and 339 mV out of triode at the top of the range. The s node follows the switch's drain a little (Design failures, model own spur 7 dB low at fast), so part of its charge moves with the output. The s-node and triode rows most likely act on that charge from its two sides, and we have not separated them.
- The output-capacitance copy also loses the s nodes' capacitance to the buses, 3.1 fF of the 59.1 fF a unary cell.
- The off-going edge brought within its budget at slow gains 1.2 dB at tt and nothing at slow.
- The cells' unequal wiring costs under 0.4 dB. Their s-node capacitance differs by 40 %, but the delay spread that it makes is 1.3 and 2.1 ps, within its budget.
- Ideal rails and mismatch move the spur by up to 1.4 dB either way, with opposite signs at the two corners, so they add to the switching spur by phase rather than limit it. One mismatch sample says nothing of the spread over samples.
- Changes of under a dB are of the order of the solver's own at this tone. The table's records ran at the sfdr deck's reltol of 4e-3 with a 50 ps step bound, and on the model bench's record at tt the own spur read −60.10, −61.37 and −60.55 dBc at 4e-3, 2e-3 and 1e-3 (Design failures, Tolerance of the record at the top of the band). The rows at the top of the band now run with a 100 ps step bound, where halving 4e-3 moves the own spur by 0.52 dB, and this table has not been taken again on that deck.

The budget for the s node is missed by a factor of three and that for the off-going edge at slow by a factor of two. The switch margin and delay spread budgets hold at tt and slow (Open items).

Curves
------

The spectrum of the sfdr bench's 128-point record at tt, whole circuit with the extracted array (``make sim``, commit 25a1a25):

.. image:: figures/spectrum_tt.png

INL and DNL of the static bench's sample with the largest INL, at tt, whole circuit with the extracted array:

.. image:: figures/inl_dnl.png

The full-scale step and the midscale major-carry glitch at tt, whole circuit with the extracted array:

.. image:: figures/step_glitch.png

The drawn current-cell array (``make figure``):

.. image:: figures/array_layout.png

The INL and DNL (sample 10 of 12, INL 0.317 LSB and DNL 0.254 LSB) and the step and glitch were drawn by ``nansteer.plot`` from the static, step and glitch run folders of ``make check`` on commit 25a1a25. The spectrum's run gave the same 57.43 dBc and the same iteration count as the sfdr bench at tt in that run.

Noise
-----

No noise figure is given. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the clocked output could only be an estimate from ``.noise`` at a held code, and we have not made one.

Open items
----------

- The design review's budget for Δ(avdd − vbp) under the substrate square, 0.05 mV, is missed on the extracted array (0.055 to 0.059 mV), while the substrate row it serves holds with twice its margin. Three attempts are recorded in Design failures.
- The on switch sits within 10 mV of triode at fast at code 255, and 32 mV inside it at the fast and hot crossing at low supply. No row judges the switch, and the glitch and settling rows hold there.
- The model has one set of timing figures for each cell size, so the skew between unary cells from their wiring is not in it.
- The design review's budget for the switching path is missed in two lines: the unary s nodes carry 47.6 to 71.4 fF of wiring (at most 20 fF, equal within 10 %), and the off-going switch gate rises in 319 ps at slow (at most 150 ps). own_spur_30mhz reads −60.44, −59.45 and −58.25 dBc at tt, slow and fast against the plan's −66 dBc, and stands on the pending list (Spur-free range against frequency, At the top of the band, and Error budget, Switching path at 29.7 MHz).
