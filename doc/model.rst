Real-number model
=================

The model stands for the converter in records too long for the transistors. It holds the decoder's behaviour, the 19 current cells and the two output nodes, and it is written in SystemVerilog with real numbers for Icarus (``model/nansteer_model.sv``). A testbench (``model/model_tb.sv``) reads a parameter file and a code file, drives the clock and the codes, and writes the result. ``make model`` compiles both into ``build/model.vvp``, and ``nansteer/rnm.py`` writes the files, runs ``vvp`` and reads the output back.

Each cell delivers its current I plus g (V0 − V) into the node that it is steered to, and each node is the load R to agnd with C across it. The code launched at edge n reaches the cells at edge n + latency, so the output window of code n runs from edge n + 1 to edge n + 2 at a latency of 1, as in the transistor benches. A cell that changes side moves its current linearly over its ramp, centred a delay after that edge, and moves its conductance at the centre of the ramp. The delay is delay_0 + slope (V_to − V_from), with the two node voltages taken at the edge, because the switch's source node follows its drain and its charge has to move with the cell. Between these events the current into a node is linear in time and its conductance is constant, so the node voltage and its integral are taken in closed form from event to event, with no time step. The equations are at the top of the model.

We keep each ramp inside its own clock period (ramp/2 ≤ delay ≤ period − ramp/2), which a delay of a few hundred picoseconds meets with room to spare. The model refuses a parameter file that breaks this, and stops a run in which a slope takes a move out of its period, because a cell would then move twice at once.

Parameter file
--------------

One key and its value a line, ``#`` starting a comment. Every key and every cell must appear exactly once. A missing file, a missing, repeated or unknown key or cell, a word where a number belongs, a wrong unit count, a non-positive R, C or ramp, or negative conductances that outweigh the load end the run with ``$fatal``.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Key
     - Unit
     - Value
   * - period
     - s
     - clock period
   * - first_edge
     - s
     - time of edge 0
   * - latency
     - clocks
     - whole number from 1 to 4
   * - rload, cload
     - ohm, F
     - load on each side
   * - v0
     - V
     - node voltage at which the cell currents are given
   * - cell
     -
     - name (b0 to b3, t0 to t14), units, current (A), conductance (S), delay_to_p, ramp_to_p, delay_to_n, ramp_to_n (s)
   * - swing
     -
     - name, slope_to_p, slope_to_n (s/V of the voltage that the move climbs)

The unit count is checked against the name (1, 2, 4 and 8 for b0 to b3, 16 for every t) and is not used otherwise.

Modes and output
----------------

The testbench takes ``+params=FILE +codes=FILE +out=FILE +mode=MODE`` and, in wave mode, ``+step=SECONDS`` (1 ps when left out). Numbers are written with 17 significant digits.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Mode
     - Output
   * - static
     - 256 lines ``code vdiff``, the settled level R Σ(I + g V0) / (1 + R Σg) of each side. The code file is not read.
   * - record
     - One line ``n mean settled`` for each code index n. The mean is the exact integral of vdiff over the output window divided by the period, and settled is the same over the last 0.5 ns of the window. The first code also sets the state before edge 0, with the cells settled, and the run stops at the close of the last code's window.
   * - wave
     - As record, and ``FILE.wave`` with a header line ``time vdiff`` and one sample every step from time 0 to the close of the last window. A sample that falls within a millionth of a step of a clock edge or of the start of a settled span is taken there. The file reads with ``nansteer.waveform.read_table``.

``nansteer.rnm.run(parameters, codes, mode, workdir, step=None, image=None)`` writes ``model.params`` and ``model.codes`` into workdir, compiles the model there unless an image is given or the one there is newer than the sources, and returns numpy arrays (``Levels`` in static mode, ``Record`` otherwise). It raises when iverilog or vvp is missing, when vvp exits with an error, and when the output is short, garbled or not finite. ``ideal_parameters()`` gives exact binary-weighted currents of 7.843 µA a unit, no output conductance and one delay and ramp for every move.

A record of 4104 codes (4096 and 8 of lead-in) took 1.3 to 3.8 s of CPU on this machine, through ``rnm.run`` in record mode: the least with a sine and the ideal parameters, the most with random codes and a different delay and ramp on every cell, where each period has up to 57 events.

What the model does not cover
-----------------------------

The model is the converter in operation at its nominal full scale. It has no pd pin and no power-down: the parked bias, the stopped clock buffer, the standby current and the wake are judged by the transistors alone (powerdown bench). Its block runs are made at iref 62.75 µA, so every current, conductance and delay in it is that of the 2 mA full scale, and it says nothing at another iref. The rows at 0.5 mA (full_scale_0p5ma, code_error_0p5ma, settling_0p5ma, sfdr_0p5ma, the headroom rows and the wake and start-up rows at 0.5 mA) come from the whole circuit, and ``make adjust`` takes INL and DNL at 0.5, 1 and 2 mA from the static bench, not from the model.

Tests
-----

``tests/test_model.py`` runs Icarus on cases with known answers: exact static levels and zero INL and DNL with ideal cells, the INL and DNL of one unary cell 0.3 LSB high or low (t5 and t10), the closed form with output conductance of either sign, the glitch area of a 20 and 40 ps skew between a cell turning on and one turning off (−2 I R Δt and +2 I R Δt, with the load's RC in place), the step of the conductance at the ramp centre with a vanishing C, the R C response of a full-scale step, record means against the trapezoid of the wave, a latency of 2 against 1, a 4104-code record, the shift of a window mean under a slope of either direction and sign, and every broken input above.

Block runs
----------

The model benches of ``signoff/nansteer.toml`` (``nansteer/modelbench.py``) make the parameters at their corner from two block runs, written by ``nansteer/blockruns.py`` on the netlists that signoff gives them, with the array extracted:

- The cell run is the whole circuit with its latches transparent and both outputs held by sources. Codes 0, 1, 2, 4, 8 and each step of the thermometer put one more cell on outp, at outp 0.1 and 0.3 V with outn at 0.2 V. Each cell's current is the difference of two codes at one held voltage, so the loads drop out, and its conductance is the change between the two voltages. An AC point at 100 MHz on the held outp at code 0 gives the load's R and the node's C (1.12 pF at tt, with the bench's 1 pF).
- The switching run has one latch driver for each cell size, with a copy of that size's source, cascode and switch pair, the extracted capacitance of its source track (the a node between sources and cascode), of its switches' common source (the s node) and of its gate wires, and its outputs held at three pairs of voltages (both at 0.2 V, and 0.35 V against 0.05 V either way round). The clock comes through the clock buffer with 19 latches on it. Each move is read on the differential current: its delay is that of the step with the same area, its ramp the 20 to 80 % time over 0.6, and the slope a fit of the delay against the voltage that the move climbs.

The cell run is built from the same fixture as the whole-circuit benches, so a seed gives the array the same mismatch as in the sfdr record. The ``model`` and ``model_cells`` benches draw one fixed sample (seed 1) at every corner, and ``model_mc`` takes signoff's eight samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Bench
     - What it runs and prints
   * - model
     - The block runs, the sfdr deck on the whole circuit with a full-scale sine in bin 19 (29.69 MHz), and the model on the same 136 codes. It prints both SFDRs and own spurs, sfdr_delta_db for the row model_sfdr, own_spur_delta_db for the project row model_own_spur, and the transistors' figures for the project rows sfdr_30mhz and own_spur_30mhz.
   * - model_cells
     - The block runs and the model's static levels: inl_lsb and dnl_lsb for the project rows model_inl and model_dnl, which the planted model fault moves.
   * - model_mc
     - The block runs on one of eight mismatch samples and the model on a 4096-point record with its tone in bin 409 (19.97 MHz): sfdr_dbc for the stretch row model_sfdr_4096, and the record's own spur.

The own spur is the largest bin of the record less its least-squares fit on a constant, the present code and the previous code, in dB against the record's tone (``nansteer.spectrum.own_spur_dbc``). Both SFDRs of the 128-point record sit near its quantisation ceiling of 57.44 dBc, so the own spur is the figure that tells the model's agreement.

Agreement with the transistors
------------------------------

From the model bench on commit dba5ba4, with the cascodes beside the switches (the row's runs of ``make reference``, whose figures the CI run of commit 383d559 repeats), extracted array, mismatch seed 1, record in bin 19 on its deck of xtrtol 3:

On the design with power-down and full-scale adjust, the CI run of commit 1fcd893 reads model_own_spur 0.083 dB at tt and model_sfdr 0.022, 0.102 and 0.112 dB at tt, slow and fast, on the same fixed mismatch sample as before (the power-down devices come last in the netlist so that the sample stays; Design failures, Mismatch sample moved by the power-down devices).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - slow
     - fast
   * - SFDR, model / transistors, dBc
     - 57.12 / 57.16
     - 56.99 / 57.13
     - 57.21 / 57.01
   * - own spur, model / transistors, dBc
     - −64.03 / −64.04
     - −62.27 / −62.26
     - −62.95 / −61.57
   * - own spur apart, dB
     - 0.01
     - 0.01
     - 1.38

Before the array was redrawn (CI run of commit 0d0dc3b, the record then at xtrtol 7) the own spurs lay 1.24, 1.46 and 0.05 dB apart at −59.20 / −60.44, −57.99 / −59.45 and −58.20 / −58.25 dBc. ``make sweep`` on commit dba5ba4 put the model's own spur at tt at −67.8, −65.3 and −64.0 dBc at 10.9, 20.3 and 29.7 MHz against −69.3, −64.1 and −64.0 dBc from the transistors (Datasheet, Spur-free range against frequency), where the sweep of commit d2d1164 had read −63.0 and −59.2 dBc against −65.3 and −60.7 dBc at 20.3 and 29.7 MHz.

Two attempts on the switching path (Design failures, Own spur at the top of the band) showed what the model leaves out. With a vlow that tracked the switch's VSG the transistors' own spur at tt stayed 4.0 to 6.4 dB above the model's, and neither a curve of the delay in the square of the climbed voltage, fitted on the three output pairs of the switching run, nor any single mechanism taken out of the transistor record closed that gap. The model keeps its straight slope, which agrees with the design as built.

The bench first compared the record in bin 7 (10.94 MHz), where the model read −69.99, −68.25 and −68.40 dBc of own spur against −70.27, −69.22 and −67.19 dBc from the transistors (``signoff sim signoff/nansteer.toml model`` on commit abe5290). At bin 19 the switching path sets the spur, and the record there passes the tolerance test only with the sfdr deck's 100 ps step bound (Design failures, Tolerance of the record at the top of the band). Without the slopes the model read 2.46, 2.54 and 7.08 dB low at bin 7 (Design failures).
