Real-number model
=================

The model stands for the converter in records too long for the transistors. It holds the decoder's behaviour, the 19 current cells and the two output nodes, and it is written in SystemVerilog with real numbers for Icarus (``model/nansteer_model.sv``). A testbench (``model/model_tb.sv``) reads a parameter file and a code file, drives the clock and the codes, and writes the result. ``make model`` compiles both into ``build/model.vvp``, and ``nansteer/rnm.py`` writes the files, runs ``vvp`` and reads the output back.

Each cell delivers its current I plus g (V0 − V) into the node that it is steered to, and each node is the load R to agnd with C across it. The code launched at edge n reaches the cells at edge n + latency, so the output window of code n runs from edge n + 1 to edge n + 2 at a latency of 1, as in the transistor benches. A cell that changes side moves its current linearly over its ramp, centred a delay after that edge, and moves its conductance at the centre of the ramp. Between these events the current into a node is linear in time and its conductance is constant, so the node voltage and its integral are taken in closed form from event to event, with no time step. The equations are at the top of the model.

We keep each ramp inside its own clock period (ramp/2 ≤ delay ≤ period − ramp/2), which a delay of a few hundred picoseconds meets with room to spare. The model refuses a parameter file that breaks this, because a cell would then move twice at once.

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

Tests
-----

``tests/test_model.py`` runs Icarus on cases with known answers: exact static levels and zero INL and DNL with ideal cells, the INL and DNL of one unary cell 0.3 LSB high or low (t5 and t10), the closed form with output conductance of either sign, the glitch area of a 20 and 40 ps skew between a cell turning on and one turning off (−2 I R Δt and +2 I R Δt, with the load's RC in place), the step of the conductance at the ramp centre with a vanishing C, the R C response of a full-scale step, record means against the trapezoid of the wave, a latency of 2 against 1, a 4104-code record, and every broken input above.

The parameters come from block runs of the array and latch_driver at each corner, which are not written yet, and so is the bench that compares the model's SFDR with the transistors'.
