Decoder flow
============

``flow/run.sh`` takes ``rtl/decoder.sv`` through the stock OpenROAD flow scripts in ``$FLOW_HOME`` on sky130hd and then times the routed block with OpenSTA, once with the slow Liberty alone and once with the fast. It is the command of the ``flow`` bench and of ``make flow``, and it writes the flow's work folders to ``build/flow/`` and its reports to the bench's run folder. Yosys reads the SystemVerilog with its own reader. The script fails when a stage or a timing run stops, when a figure is missing, or when an output or register input lacks a setup or a hold check (``check_setup``, and a path search for every endpoint, since ``check_setup`` takes an endpoint with a hold check alone as constrained).

Settings
--------

The flow repairs timing at both corners in one session. Its settings are these:

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Setting
     - Value
     - Reason
   * - CORNERS
     - slow (ss, −40 °C, 1.60 V), fast (ff, 100 °C, 1.95 V)
     - the kit's views nearest the locked corners; it has none at 125 °C
   * - Derate
     - 5 %, early and late
     -
   * - SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN
     - 50 ps
     -
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, ``flow/post_cts.tcl``
     - the hook sources the SDC again with the tree built, then repairs timing and legalises
   * - Die and core
     - 60 × 60 µm and 50 × 50 µm
     - one met4 and one met5 strap of the kit's grid
   * - Flip-flops
     - no asynchronous-set flip-flops
     - dfstp_1 is 0.4 ns slower from clock to output than dfrtn_1 at slow, so the bits that reset to 1 are dfrtn_1 with inverters
   * - Port buffers
     - inputs only, buf_2
     - every output already drives a kit buf_2 in the converter, which the benches simulate
   * - Clock tree
     - the root clkbuf_8 alone
     - TritonCTS always adds a leaf level (two clkbuf_8 in series, 0.68 ns at slow), so the hook removes the leaf buffers

Constraints
-----------

The SDC (``flow/decoder.sdc``) times the register against the converter's clocks with the clock buffer's delays from its block testbench. With one corner loaded it takes that corner's figures. In the flow's own session it takes the slow figure for every late arrival and the fast one for every early arrival, which is harder than either corner.

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Clock
     - Where
     - Source latency, slow / fast
   * - ``clk_dsp``
     - virtual, the sample clock at the bench
     - 0
   * - ``ck``
     - virtual, the latch clock at the latches
     - 0.345 / 0.207 ns rising, 0.345 / 0.208 ns falling
   * - ``clkd``
     - the decoder's ``clk`` port, falling edge
     - 0.585 / 0.352 ns (ck fall plus 0.240 / 0.144 ns), edge 0.244 / 0.189 ns

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Ports
     - Constraint
   * - ``d``, ``rst_n``
     - 0.5 ns after the rise of ``clk_dsp``, driven by a buf_2
   * - ``t``, ``b``, setup
     - settled 0.1 ns plus the buf_2 delay (0.321 / 0.124 ns into 10 fF) before the next rise of ``ck``
   * - ``t``, ``b``, hold
     - no change before the fall of ``ck``, with the buf_2 delay left out
   * - ``t``, ``b``, load
     - 6 fF (4 fF of wire and the buf_2 input)

At slow this leaves 1.84 ns from the clkd fall at the decoder's clock pin for its clock tree, clock to output and wire. The glitch bench at slow agrees. In the run of commit 25a1a25 it left 433 ps of setup margin with 1.5 ns of register delay, so 1.83 ns would still have left the 100 ps of the late_data_setup row.

Results
-------

The figures below are from the flow bench in ``make check`` on commit 25a1a25, and the CI run of commit 0d0dc3b gave the same slacks, on the routed layout with the parasitics that the flow extracts with OpenRCX. The platform has one set of OpenRCX rules, so both corners are timed on the same nominal parasitics, not on the maximum and minimum RC of the slow and fast corners.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - slow
     - fast
   * - Setup slack, ns
     - 0.372
     - 1.630
   * - Hold slack, ns
     - 1.278
     - 0.528
   * - Clock to output, clkd fall at ``clk`` to the slowest output, ns
     - 1.467
     -
   * - Slew and load violations
     - 0
     - 0

The detailed router left 0 violations. The block holds 88 cells in 713 µm² (19 flip-flops, 19 gates, 10 inverters, 9 buffers, one clock buffer and 30 taps, from the flow's cell type report), at 29 % of the core. Its ``clk`` port loads clkd with 9.4 fF (the clkbuf_8 input and 5.6 fF of wire at slow). The clock buffer's testbench, the model's switching run and the decoder's stand-in in the whole-circuit benches (``benches/frontend.sp``) carry this load beside the 20 fF of clkd wire. With it the clock buffer's testbench puts the clkd fall 239.9 and 143.8 ps after the latch clock fall at slow and fast, with fall times of 243.5 and 188.5 ps (commit 4410afa), and the SDC holds these figures. Against the figures without the load (commit e546fe3), the setup slack at slow fell from 0.440 to 0.372 ns and the hold slack at fast rose from 0.485 to 0.528 ns. The worst setup check is now the recovery of the t[6] register from rst_n at slow, and the worst hold check the removal of the t[8] register at fast. One run of the flow used 62.1 CPU seconds (52.0 s user and 10.1 s system from ``/usr/bin/time``, two threads) in 56 s of wall time.

The late-data rows hold the register's output 1.5 ns after the clkd fall at every corner. The flow's 1.467 ns at slow, with the clock tree and the 5 % derate, is covered by that estimate.
