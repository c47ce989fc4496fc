Design review
=============

The plan was reviewed against the specification before any design work, by working concrete cases through it. Each finding below was fixed in the plan, and no requirement was eased. The table names the bench that covers each finding and the figure that bench gave in the CI run of commit 42a25bd (2026-12-24), on the schematic. A second review of the plan followed, whose cases are listed after the table.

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
     - Δ(avdd − vbp) budget of 0.05 mV pp. Bias decaps are pMOS gate capacitors in an avdd n-well (12 pF on vbp, 6 pF on vbc), and the bias lines carry a 60 fF wire estimate to avdd.
     - substrate bench, Δ(avdd − vbp) pp: 0.048, 0.047 and 0.035 mV at tt, slow and fast, worst of six samples each, against the 0.05 mV budget.
   * - R2
     - serious
     - Codes 0 and 255 alternating. The switch-gate charge into vlow cuts off a replica-level sink, and vlow climbs until the switches turn off.
     - vlow is a driven rail. vlow_buffer sinks 1.04 mA standing into vssl and has 200 pF to avdd.
     - step and power benches, vlow against avdd: the step moves vlow by 4.1, 3.6 and 4.6 mV at tt, slow and fast, and alternating codes by 9.9 mV at tt, with its mean up 6.9 mV (budget 20 mV). Against ground vlow moves 26 to 65 mV, almost all of it the avdd bounce of the bench supply, which vlow follows through its decap.
   * - R3
     - serious
     - Any code change. The register launched on the edge on which the latches close, with no clock-to-output delay in d_cosim, so a new bit could pass a still-open latch.
     - clock_buffer drives clkd after the latch clock, and the register runs on its falling edge.
     - function bench, hold margin (row latch_hold, at least 100 ps): 285, 380 and 242 ps at tt, slow and fast.
   * - R4
     - serious
     - Step and substrate benches, slow. With no vddl decap, the 1 nH lead rings at 3.6 GHz and about 1 mV reaches outn through the off switches.
     - 400 pF from vddl to vssl direct and 400 pF behind 1.6 Ω, 60 pF from avdd to agnd direct and 120 pF behind 4 Ω, all pMOS gate capacitors in n-wells.
     - step bench, vddl droop against ground (row vddl_droop, at most 10 mV): 23.0, 12.9 and 34.7 mV at tt, slow and fast, unmet and on the pending list. Across the decap vddl moves only 1.6 to 2.8 mV, because vddl and vssl ring together against ground on the bench leads.
   * - R5
     - serious
     - Whole sign-off run. Transient static linearity for 12 seeds alone would take 6 to 13 minutes a run and put the run over its CPU budget.
     - Static INL and DNL from 256 operating points a seed. Fine steps only in the step and glitch windows. Faults aimed at short benches.
     - CPU time of each bench, in the README: the whole CI run took 53.6 CPU-minutes with faults, and its longest run (sfdr at one corner) 287 s.
   * - R6
     - serious
     - Model row. Benches share no results, so a model bench can't read the transistors' SFDR from the sfdr bench.
     - The model bench simulates the blocks and the sfdr record itself, and both spectra use the same FFT code.
     - Waits for the model, which is not built yet (pending).
   * - R7
     - minor
     - Slow corner, code 255. The loads come to 226 Ω, so outp reaches 0.45 V, above the first headroom line.
     - Headroom budget to outp ≤ 0.50 V, settling from 245 Ω × 1.2 pF.
     - headroom bench at slow, outp at code 255, and step bench at slow: outp at 0.439 V at slow (0.398 V at tt), settling 2.33 ns at slow.
   * - R8
     - minor
     - Full scale at tt. A 1 MΩ shunt on the iref sink adds about 1.6 % of current.
     - Shunt of 100 MΩ with 1 pF in every accuracy bench.
     - function bench, full_scale row at tt: 1.992 mA.
   * - R9
     - minor
     - Substrate bench. The output also carries the converter's own clock feedthrough.
     - Each case runs with and without the square, and the figure is the pp of the difference. The quiet pp is printed too.
     - substrate bench: 0.161, 0.211 and 0.118 mV pp of difference at tt, slow and fast, against quiet runs of 0.116, 0.017 and 0.033 mV pp.
   * - R10
     - minor
     - Model. 16 steps a period can't resolve 20 ps of skew.
     - Each cell switches at its own event time.
     - Waits for the model, which is not built yet (pending).

The reviewers found clean: no well junction is forward biased by a 50 mV bounce on vsub or vssb, the off switch stays off at vddl 1.62 V with avdd 1.98 V, and power and INL/DNL hold with margin.

Cases of the second review
--------------------------

The cases were found by reading the plan. Each was checked by the shortest simulation that shows it.

1. **The vlow follower can't reach the switch headroom at slow.** The plan's pMOS follower would need its gate below ground, since the lvt switch needs about 0.98 V of VSG at ss and -40 °C with its body on avdd. We had already built vlow_buffer as an nMOS follower in deep n-well. The headroom bench then showed that at vlow = 0.20 V the cascode kept only 49.9 mV above Vdsat at slow, so vlow was lowered to 0.15 V and vbc moved to share the gain between source and cascode. The rows source_headroom and cascode_headroom (at least 50 mV, code 255, every corner) now read 120, 70 and 186 mV for the source and 287, 79 and 471 mV for the cascode at tt, slow and fast.
2. **The bias has a loop through vbc that can stay off at power-up.** Our bias feeds the vbc sinks from an uncascoded pMOS copy on vbp, so vbc is not needed for its own current and no loop can hold it off. The startup bench ramps avdd from 0 V in 100 ns with code 255 held and iref sunk by an nMOS mirror. It showed a slow start (750 ns at slow) while vbc formed late, so the copy now carries eight units instead of two. The rows startup_current and startup_delay read 1.974, 1.921 and 2.004 mA, reached within 1 % 459, 564 and 480 ns after avdd passes 90 %, at tt, slow and fast. The delay bound of 500 ns is the project's own, since the specification sets none, and slow still misses it, so the row is on the pending list.
3. **Nothing checks that real decoder outputs reach the latches before they open.** The function and glitch benches now print the setup margin of the latch inputs, from the last change to the next latch opening, beside the hold margin. The glitch bench also runs with the register's output 1.5 ns after the clkd fall, our estimate for slow (a clock tree of 0.5 ns and 0.93 ns of clock-to-output for a kit dfrtn_1 at ss, -40 °C and 1.60 V). The rows late_data_setup (at least 100 ps) and late_data_glitch read 644, 464 and 708 ps, and 0.58, 0.76 and 0.34 pV·s, at tt, slow and fast. The decoder's flow is not built yet. Its constraints, d from the clk rise and t, b to the next latch opening with each corner's clock_buffer delays, are written into its entry on the pending list.
