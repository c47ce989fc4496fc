Design review
=============

The plan was reviewed against the specification before any design work, by working concrete cases through it. Each finding below was fixed in the plan, and no requirement was eased. The table names the bench that covers each finding and the figure that bench gave in the CI run of commit 148ceb7 (2026-12-25), with the extracted array and every other block on its schematic. R13 and R19 also give figures of the CI run of commit 0d0dc3b. A second review of the plan followed, whose cases are listed after the table, and a third review of the first cut, whose findings and cases close this note.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, with its figure
   * - R1
     - serious
     - Substrate square at code 255, slow. The output gain from Δ(avdd − vbp) is about 2.7 V/V, so 0.2 mV on vbp alone breaks the 0.5 mV row. A MIM decap over substrate couples vsub into vbp.
     - Δ(avdd − vbp) budget of 0.05 mV pp. Bias decaps are pMOS gate capacitors in an avdd n-well (12 pF on vbp, 6 pF on vbc), and the bias lines carry a 60 fF wire estimate to avdd. The chip's reference must return iref to agnd, as the substrate bench's sink does, because capacitance from iref to vssb or vsub puts the square onto vbp.
     - substrate bench, Δ(avdd − vbp) pp: 0.054, 0.058 and 0.059 mV at tt, slow and fast, worst of six samples each, over the 0.05 mV budget and on the pending list. The extracted array couples vbp to vsub by 7.3 fF (0.043 to 0.047 mV with the schematic array). The substrate row holds at 0.22, 0.31 and 0.19 mV.
   * - R2
     - serious
     - Codes 0 and 255 alternating. The switch-gate charge into vlow cuts off a replica-level sink, and vlow climbs until the switches turn off.
     - vlow is a driven rail. vlow_buffer sinks 1.0 mA standing into vssl and has 200 pF to avdd.
     - step and power benches, vlow against avdd: the step moves vlow by 4.1, 3.4 and 4.5 mV at tt, slow and fast, and alternating codes by 12.7 mV at tt, with its mean up 7.7 mV (budget 20 mV). Against ground vlow moves 62 mV with alternating codes, almost all of it the avdd bounce of the bench supply, which vlow follows through its decap.
   * - R3
     - serious
     - Any code change. The register launched on the edge on which the latches close, with no clock-to-output delay in d_cosim, so a new bit could pass a still-open latch.
     - clock_buffer drives clkd after the latch clock, and the register runs on its falling edge.
     - function bench, hold margin (row latch_hold, at least 100 ps): 289, 387 and 244 ps at tt, slow and fast.
   * - R4
     - serious
     - Step and substrate benches, slow. With no vddl decap, the 1 nH lead rings at 3.6 GHz and about 1 mV reaches outn through the off switches.
     - 400 pF from vddl to vssl direct and 400 pF behind 1.6 Ω, 60 pF from avdd to agnd direct and 120 pF behind 4 Ω, all pMOS gate capacitors in n-wells. The drivers run on their own rails, vhigh (10 Ω from vddl) and vlow, with 200 pF between them.
     - step bench, vddl droop against ground (row vddl_droop, at most 10 mV): 2.5, 2.0 and 3.7 mV at tt, slow and fast (23.0, 12.9 and 34.7 mV before the drivers had their own rails), and 1.2, 0.8 and 1.6 mV across the decap.
   * - R5
     - serious
     - Whole sign-off run. Transient static linearity for 12 seeds alone would take 6 to 13 minutes a run and put the run over its CPU budget.
     - Static INL and DNL from 256 operating points a seed. Fine steps only in the step and glitch windows. Faults aimed at short benches.
     - CPU time of each bench, in the README: the whole CI run of both configurations took 69.9 CPU-minutes with faults and the model, flow and model fault in, and its longest run (the model bench at slow) 186 s. Two more runs of the same design took 85.3 and 101.6 CPU-minutes (longest runs 260 and 297 s), since a deck's CPU time varies by 30 to 70 % between runs here, so the budget is not held with certainty (pending list).
   * - R6
     - serious
     - Model row. Benches share no results, so a model bench can't read the transistors' SFDR from the sfdr bench.
     - The model bench simulates the blocks and the sfdr record itself, and both spectra use the same FFT code.
     - model bench, model_sfdr row: its own cell run, switching run and sfdr record on the extracted array at each corner, 0.28 to 1.57 dB apart (`signoff sim` on commit abe5290 at tt, slow and fast). It costs 173 to 244 s of CPU a corner, inside the budget (README).
   * - R7
     - minor
     - Slow corner, code 255. The loads come to 226 Ω, so outp reaches 0.45 V, above the first headroom line.
     - Headroom budget to outp ≤ 0.50 V, settling from 245 Ω × 1.2 pF.
     - headroom bench at slow, outp at code 255, and step bench at slow: outp at 0.446 V at slow (0.403 V at tt, 0.479 V at slow and 125 °C), settling 2.54 ns at slow. The crossings add res high at 125 °C (case 7): outp 0.478 V, settling 2.58 ns.
   * - R8
     - minor
     - Full scale at tt. A 1 MΩ shunt on the iref sink adds about 1.6 % of current.
     - Shunt of 100 MΩ with 1 pF in every accuracy bench.
     - function bench, full_scale row at tt: 2.017 mA.
   * - R9
     - minor
     - Substrate bench. The output also carries the converter's own clock feedthrough.
     - Each case runs with and without the square, and the figure is the pp of the difference. The quiet pp is printed too.
     - substrate bench: 0.216, 0.313 and 0.194 mV pp of difference at tt, slow and fast, against quiet runs of 0.044, 0.054 and 0.047 mV pp.
   * - R10
     - minor
     - Model. 16 steps a period can't resolve 20 ps of skew.
     - Each cell switches at its own event time.
     - The model solves each output exactly between the ramp starts, centres and ends of every cell, with no time step. `tests/test_model.py` puts 20 and 40 ps of skew between two cells and reads −2 I R Δt of glitch area to 1e-6.

The reviewers found clean: no well junction is forward biased by a 50 mV bounce on vsub or vssb, the off switch stays off at vddl 1.62 V with avdd 1.98 V, and power and INL/DNL hold with margin.

Cases of the second review
--------------------------

The cases were found by reading the plan. Each was checked by the shortest simulation that shows it.

1. **The vlow follower can't reach the switch headroom at slow.** The plan's pMOS follower would need its gate below ground, since the lvt switch needs about 0.98 V of VSG at ss and -40 °C with its body on avdd. We had already built vlow_buffer as an nMOS follower in deep n-well. The headroom bench then showed that at vlow = 0.20 V the cascode kept only 49.9 mV above Vdsat at slow, so vlow was lowered to 0.15 V and vbc moved to share the gain between source and cascode. The crossings later showed the cascode out of saturation when the slow corner is hot, and vbc now comes from a standard-threshold diode and vlow sits at 0.10 V (Design failures, the slow corner made hot). The rows source_headroom and cascode_headroom (at least 50 mV, code 255, every corner) read 149, 122 and 158 mV for the source and 302, 73 and 535 mV for the cascode at tt, slow and fast, and the rows source_headroom_hot and cascode_headroom_hot 74 and 101 mV at slow and 125 °C.
2. **The bias has a loop through vbc that can stay off at power-up.** Our bias feeds the vbc sinks from an uncascoded pMOS copy on vbp, so vbc is not needed for its own current and no loop can hold it off. The startup bench ramps avdd from 0 V in 100 ns with code 255 held and iref sunk by an nMOS mirror. It showed a slow start (750 ns at slow) while vbc formed late, so the copy now carries eight units instead of two. That left slow at 564 ns against the project's own bound of 500 ns (the specification sets none), and the bias now has a start-up circuit that pulls vbp and vbc down until the vbc branch conducts and is off once it does. The rows startup_current and startup_delay read 1.999, 1.951 and 2.028 mA, reached within 1 % 150, 287 and 68 ns after avdd passes 90 %, at tt, slow and fast. Note that the start-up circuit holds a partial bias when iref is missing (Design failures, slow bias start at power-up).
3. **Nothing checks that real decoder outputs reach the latches before they open.** The function and glitch benches now print the setup margin of the latch inputs, from the last change to the next latch opening, beside the hold margin. The glitch bench also runs with the register's output 1.5 ns after the clkd fall, our estimate for slow (a clock tree of 0.5 ns and 0.93 ns of clock-to-output for a kit dfrtn_1 at ss, -40 °C and 1.60 V). The rows late_data_setup (at least 100 ps) and late_data_glitch read 643, 473 and 707 ps, and 0.53, 0.36 and 0.86 pV·s, at tt, slow and fast. The decoder's flow times d from the clk rise and t, b to the next latch opening with each corner's clock_buffer delays, and gives 1.439 ns from the clkd fall to its slowest output at slow, inside the 1.5 ns that these rows hold (flow bench: setup slack 0.440 ns, hold slack 0.485 ns).

Findings of the third review
----------------------------

After the first cut landed, one more reviewer read the plan of the layout, the model, the flow and the datasheet, looking for faults between the parts. R13 and R15 bear on the model and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, with its figure
   * - R11
     - serious
     - The extracted array stands in every whole-circuit bench. A trial array of 255 source and 255 cascode units with 68 dummies took the sfdr deck past its 10-minute limit.
     - Each unary cell is four quarter cells in quad common-centroid order, dummies only at the row ends: 180 devices in the extracted array, 168 of them in the schematic.
     - sfdr at tt on the extracted array: 130 s of CPU in the CI run at the longest. The first extracted array still ran past 10 minutes, first for a floating substrate under the well, then because XSPICE lowers trtol to 1 (Design failures, both entries). The substrate ring and `xtrtol=7` in the sfdr deck mended them.
   * - R12
     - serious
     - headroom.sp read `@m...xms_t14[vdsat]` inside the array, which extraction renames, so both headroom rows would be void on the drawn array.
     - The bench reads the labelled nets a_t14_0 and s_t14 and sets probe copies of a quarter source, its cascode and the on switch, outside the converter, to those voltages for their Vdsat.
     - headroom bench on the extracted array in the CI run: the four headroom rows above. The probe copies gave the device probes' figures within 1 mV on the schematic array (120.2 and 119.8 mV at tt, 70.1 and 69.8 mV at slow for the source).
   * - R13
     - serious
     - Both SFDRs of the 128-point record sit at its quantisation ceiling, so a model row on them can't tell a good model from a bad one.
     - The model is held to the transistors' own spur at tt on one fixed mismatch sample.
     - model bench, project row model_own_spur at tt. On the record at bin 7 (CI run of commit 148ceb7): −69.99 dBc from the model against −70.27 dBc from the transistors, 0.28 dB, and halving the sfdr deck's tolerance moved the transistors' own spur by 0.11 dB. The bench now takes the record at bin 19 (CI run of commit 0d0dc3b): −59.20 against −60.44 dBc, 1.24 dB (1.46 and 0.05 dB at slow and fast). There halving 4e-3 moved the transistors' own spur by 1.27 dB with a 50 ps step bound and moves it by 0.52 dB with the 100 ps bound that the deck now has (Design failures, Tolerance of the record at the top of the band). The first model, with one delay for each cell size, read 2.5 dB low at tt and 7.1 dB at fast, which the voltage-dependent delay mended.
   * - R14
     - serious
     - A slip in the drawn array's schematic breaks LVS rather than moving a figure, and a slip of a few femtofarads moves nothing.
     - The layout fault is a connectivity slip: quarter 0 of t3 wired onto the s track of t2, as a patch to the layout script. The model fault sits in a block that is not drawn.
     - array configuration, faults check: LVS rejects the patched layout in the CI run. The model fault draws the vlow buffer's replica resistors as res_high_po_0p69, and the project row model_dnl (model_cells bench) reads 1.85 LSB at slow with it, 0.13 LSB without.
   * - R15
     - serious
     - The error budget split on the 128-point record shows 0 dB for every term.
     - Each term is judged on its own error signal on the 4096-point record at every corner.
     - Datasheet, error budget: `make budget` on 8 mismatch samples at each corner, every SFDR beside its record's ceiling.

Cases of the third review
-------------------------

1. **make check signed off one configuration.** It now runs `signoff run` on every configuration in `signoff/`. The CI run of commit 148ceb7 ended SIGNOFF PASS for both configurations.
2. **Decks saved every node.** Every deck now saves only the nodes that it reads (`.save`). The startup, power and glitch benches at tt gave the same figures before and after.
3. **Block testbenches outside CI and not rerun.** `make blocks` runs the latch_driver and clock_buffer testbenches and the front-end check at the three corners, and the README records their figures. The clock_buffer testbench had to take the drivers' new vhigh rail first.
4. **The driver is not low-swing.** The switch gates swing from vlow (0.097 to 0.116 V over corners) to vhigh (1.62 to 1.98 V), as the README's table says beside the driver. A follower that lowered the high level left the off gate only 0.15 V above the switch sources at tt. vddl droop was met instead by giving the drivers their own rails, vhigh and vlow, decoupled to each other, so the gate charge of a step closes on chip.
5. **The headroom probes don't survive extraction.** This is R12, above.
6. **The corners were not crossed.** `make crossings` runs seven crossing cases (`doc/crossings.rst`). The first run missed the cascode margin at ss and 125 °C (−7.6 mV with res high), the start-up delay at slow and cold at 1.98 V (542.5 ns) and vddl droop in every case. After the mends every row holds in every case, and the hot slow corner is kept as two rows of the converter's configuration.
7. **vddl_droop and startup_delay missed.** Both are met, vddl_droop at the first attempt and startup_delay at its second (Design failures).


Findings of the review of the plan beyond the specification
-----------------------------------------------------------

Once every row of the specification stood, one reviewer read the plan for the switching path at 30 MHz, for power-down and full-scale adjust and for drawing the rest of the core, looking for faults between the parts. R16, R17 and R18 belong to power-down and full-scale adjust and came with them; their figures are from the CI run named in the README's Results. R19 bears on every stage.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, with its figure
   * - R16
     - serious
     - Full-scale adjust at iref 15.7 µA (0.5 mA), tt. The start-up circuit releases only when the vbc branch pulls x harder than its pull-up (Mxp, W/L 0.42/8, about 1.6 µA), near 31 µA in that branch. With iref at zero it already holds outp at 0.21 V at tt, about half of full scale. At a quarter of the current it holds the bias, and full scale sits near 1 mA instead of 0.5 mA ± 2 %.
     - Mxn, the copy of the vbc branch that pulls x down, is a whole copy of Mnd (16/2 in place of 0.84/2), so x falls once the branch carries Mxp's current. Rows at iref 15.7 µA: full scale at tt from operating points, code error and settling at slow, SFDR at tt, source and cascode headroom, wake and start-up at every corner.
     - full_scale_0p5ma 0.5013 mA at tt (operating points), code_error_0p5ma 0.123 LSB and settling_0p5ma 2.715 ns at slow, sfdr_0p5ma 58.12 dBc at tt, startup_delay_0p5ma 678.7 / 642.2 / 678.1 ns at tt / slow / fast. With iref at zero the start-up holds 0.023, 0.042 and 0.065 mA of full scale at slow, tt and fast, so it lets go at 0.7 to 2.0 µA (headroom bench by hand). The earlier release costs start-up time at 2 mA: startup_delay 378.1 / 387.2 / 402.6 ns at tt / slow / fast (147.2 / 286.5 / 67.8 ns before), 478.7 ns at the crossing slow_hot_low, which a copy of that run's deck at half the reltol and half the step (by hand) read as 478.0 ns.
   * - R17
     - serious
     - Power-down, every corner, iref off. With vbp and vbc parked at avdd the vbc branch carries nothing, so x rises and the start-up devices pull both lines toward vssb. If the parks win, about 0.45 mA flows from avdd to vssb against 10 µA of standby; if the start-up wins, the outputs sit near half scale instead of at agnd. Mxp's own 1.6 µA is a sixth of the standby budget.
     - pd disables the start-up: in pd_control, beside the bias, Mxh holds x at vssb and Mxd opens Mxp's path. pd reaches the parks and the start-up through two inverters on avdd, so on exit pdb rises and the parks let go one gate delay before pda falls and the start-up may act. The standby row counts the larger of what avdd, vddl and vddd deliver and what the grounds, vssb among them, return.
     - standby_current 1.261 / 1.220 / 1.870 µA at tt / slow / fast, pd_excursion −1.61 / −0.73 / −1.67 mV. The planted start-up fault (Mxh and Mxd left on vssb) read 134.7 µA at tt (by hand), and the faults check of the CI run caught it, the clock-gate fault and the vlow-clamp fault.
   * - R18
     - serious
     - Wake from pd at slow and in the slow crossings, and at 0.5 mA at every corner. vbp carries about 37 pF (12 pF of decap and about 23 pF of array gates) and settles as C/gm of the replica: τ of 80 to 120 ns at slow, so 0.5 LSB needs about 420 to 600 ns at 2 mA after the parks release, and near 1 µs at 0.5 mA, against the 500 ns first planned. R1 keeps the decap.
     - The wake row is 1 µs at 2 mA and at 0.5 mA, at every corner, from the parked bias (vbp and vbc at avdd), the state after any length of power-down, since the parks hold it. The decap stays. The powerdown deck starts from the operating point in power-down and steps at most 5 ns.
     - wake_time 480.1 / 490.9 / 504.2 ns and wake_time_0p5ma 868.9 / 764.4 / 945.4 ns at tt / slow / fast, from the parked bias. Halving the step bound moved the 0.5 mA wake at fast by 2 ns, on the deck before pd_control took the power-down devices. In the crossings: 2 mA 397.7 and 570.7 ns, 0.5 mA 811.6 and 763.7 ns in slow_cold_high and fast_hot_low (make crossings on commit 03e9492).
   * - R19
     - serious
     - The whole sign-off run took 69.9 to 101.6 CPU-minutes in three CI runs of the same design, and the stages ahead add decks at every corner. CPU time moves with the load on the machine, so it can't be budgeted.
     - The cost is counted in simulator iterations, which each deck prints beside its time points and CPU seconds. The whole run is first cut by at least 40 % in iterations, and each stage then adds at most 10 %. CI aims at 30 minutes of wall time on 8 cores, and no run may take over 10 minutes. Studies such as the switching path's table run as make targets outside CI.
     - README, Run time, from the CI run of commit 0d0dc3b: 1,568,032 iterations for the whole run with its faults and the array's configuration, 46.3 % fewer than the 2,919,900 of commit 23ff4ef, with the record at bin 19 included. 14.0 minutes of wall time on 8 cores, and 166 s of CPU for the longest run (the model bench at slow). One CI run of commit 9edae76, with the record then at half the tolerance, passed the 10 minutes of a run on a slowed machine (Design failures, Model bench past its time limit). The switching path's table, the sweep, the budget and the crossings run outside CI.

Findings of the review of the record and of the switching-path redesign
-----------------------------------------------------------------------

Once the rows at the top of the band stood, the record that judges them and the bias that sets full scale were read again (R21, R22). The redesign of the switching path then went to one reviewer who had only the specification and the redesign plan: cascodes beside the switches, 24 µm switches, a vlow that tracks the switch's VSG below a fraction of avdd, stronger drivers and the bias reference made of the array's devices. The reviewer worked cases on a copy of those circuits with the schematic array, on a copy of commit 0d0dc3b for the design before, and by hand (R23 to R28). Each finding was checked, and no requirement was eased. The figures of the covering runs are from the model bench on its fixed mismatch sample with the extracted array unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, with its figure
   * - R21
     - serious
     - The own spur of the bin-19 record at slow moved by up to 1.7 dB between decks of equal tolerance, as much as the terms of the switching path's table.
     - The record at bin 19 runs at xtrtol 3, which takes the switching instants to 1.8 to 2.8 ps rms of a record at reltol 1e-3, against 6 to 9 ps at the sfdr deck's 7. ``make reference`` runs a reference at reltol 1e-3 with two step bounds and the row's deck at each corner. The table's baseline and largest terms were retaken on that deck. The CI rows later went back to the sfdr deck's xtrtol 7, in halves, to keep the model bench within 10 minutes; the switching-path table keeps xtrtol 3.
     - ``make reference`` on commit dba5ba4: references −63.60 / −61.50 / −61.51 dBc at tt / slow / fast with the 100 ps bound, the two bounds 0.06 / 0.22 / 0.08 dB apart, and the row's deck 0.40 / 0.65 / 0.02 dB from them. Design failures, Record at the top of the band settled.
   * - R22
     - minor
     - The bias reference was one pfet_01v8 of W/L 64/2 against quarter sources of 32/2, so the mirror ratio moved with the width effect and full scale read 2.017 mA at tt.
     - The replica is two of the array's quarter sources and two 24/0.5 fingers of its cascode, and the vbc branch's copy two quarter sources.
     - full_scale 2.003 mA at tt in the CI run of commit 383d559, against 2.017 mA before. 2.005 and 2.002 mA in the two crossings that run the function bench (make crossings on dba5ba4).
   * - R23
     - serious
     - The 24 µm switch adds about 32 fF of its own gate and junction capacitance to each s node, about what moving the cascodes takes off. On the schematic array it cost 1.5, 4.3 and 2.8 dB of own spur at tt, slow and fast, and the plan's terms, added in dB, would not reach −66 dBc even if they held.
     - The switches stay at 8 µm, and the redesign keeps only the cascodes beside the switches (attempt 3). The table of the switching path was retaken with every change in place, on the row's deck.
     - own_spur_30mhz on dba5ba4: −64.04 / −62.26 / −61.57 dBc (−60.50 / −60.32 / −58.36 dBc before at reltol 1e-3). Stays on the pending list after three attempts (Design failures, Own spur at the top of the band).
   * - R24
     - serious
     - With the tracking vlow the model read 4.0 dB less own spur than the transistors at tt, against the 3 dB of model_own_spur, a row already met.
     - The tracking vlow is not built. vlow stays the fixed replica level, and the model was held to the row before anything landed.
     - model_own_spur 0.01 dB at tt in the CI run of commit 383d559. 1.02 and 1.37 dB in the crossings slow_cold_high and fast_hot_low.
   * - R25
     - serious
     - The planted model fault moved to the tracking vlow buffer (the divider's top leg ending after two units) left model_dnl at 0.21 LSB at slow, so the fault check would fail.
     - With the tracking vlow not built, the model fault stays the vlow replica drawn in the wrong resistor, which moves model_dnl past 0.5 LSB at slow.
     - The faults check of the CI run of commit 383d559 passed, so the fault was caught. model_dnl read 1.84 LSB at slow with it, in a run by hand on commit dba5ba4.
   * - R26
     - minor
     - A stage may add 10 % to the whole run's iterations after the cut of R19, while the record alone at a settled tolerance adds about 11 %.
     - This stage was allowed 20 % with its settled record. It is counted in iterations, and no run may take over 10 minutes.
     - The CI run of commit 383d559 took 2,385,756 iterations, 52 % more than commit 0d0dc3b, with its longest run at 270 CPU seconds and 18.7 minutes of wall time. The budget is missed and stands on the pending list (Design failures, Whole run over the stage's iteration budget).
   * - R27
     - minor
     - The off-going edge was budgeted at slow, but the drivers run from vddl while vlow followed avdd, so the edge was slowest with the supplies split (160 to 173 ps with avdd at 1.98 V and vddl at 1.62 V).
     - With vlow back on its fixed level the drivers keep their sizes, and the edge is a budget line that stays missed (327 ps at slow). Driver pull-ups of 12 and 24 µm made the own spur 1.3 to 2.4 dB worse in attempt 1.
     - Datasheet, Switching path at 29.7 MHz.
   * - R28
     - minor
     - A 24 µm switch on b0, which carries 7.8 µA, widened the delay between b0 and the unary cells to 62 to 97 ps, against about 20 ps.
     - The switches stay at 8 µm.
     - The model bench's switching run on dba5ba4: b0 less unary 27.8 / 21.1 ps at tt (to outp / to outn), 23.6 / 16.3 ps at slow, 44.2 / 37.1 ps at fast.

What the reviewer checked and found sound on the copy with the tracking vlow: source, cascode and switch margins at the three corners, the seven crossings and eight split-supply cases (worst 75.4, 80.3 and 153.9 mV), the off switch held off everywhere, start-up within 105 to 407 ns, step and power rows, glitch and latch timing, the substrate row at slow, the bias fault (2.305 mA) and the layout fault, which LVS rejects.
