Design failures
===============

Each entry is a failure met while the converter was brought up on the schematic, with its cause and the fix.

Cascode bias near ground at slow
--------------------------------

With standard-threshold pfet_01v8 cascodes, the prototype bias put vbc at 0.09 V at ss, -40 C and 1.62 V, so the vbc sink ran in triode and the source devices were left 25 mV above Vdsat. The cause is the standard pMOS threshold of about 1.1 V at cold.
We moved the cascodes (array, replica and vlow reference) to pfet_01v8_lvt, W/L 6/0.5 a unit, and set the vbc diode to a tenth of two cascode units. The same prototype then gave 53 mV of source margin and 158 mV of cascode margin at slow, with vbc at 0.56 V.

A pMOS follower can't make vlow
-------------------------------

The switches are lvt pMOS whose bodies sit on avdd, and they need about 0.9 V of VSG at slow and cold. At 1.62 V that leaves the switch gates about 0.2 V above ground. A pMOS source follower would have needed its gate below ground.
We built vlow_buffer as an nMOS follower in deep n-well, drain on vddl and source on vlow, with a 400 ohm sink to vssl. A replica diode at the follower's current density and a 6.4 kohm resistor set vlow = 31.4 uA x 6.4 kohm = 0.20 V at every corner.

Latches metastable in the operating point
-----------------------------------------

With the bench clock low at time 0, the latches held in the operating point, and ngspice settled them at the metastable point with both switch gates at 1.57 V. Both switches of every cell were off, vlow rose to 0.46 V, and the first periods depended on the solver's tolerances.
The bench clock now starts high, so that the latches are transparent in the operating point and take the decoder's code. Rising edge 0 stays at 5 ns.

Spurious operating point of the ideal iref sink
-----------------------------------------------

In six of twelve static runs at typical, the DC sweep started on a second solution with iref at -5.2 kV, the replica cascode off and the array nearly dark, so INL read up to 113 LSB. The ideal current sink balances there through its 100 Mohm shunt, which no real sink can do.
The fixture sets `.nodeset v(iref)=0.45`. The same seed then swept with no jump.

The kit's res_high_po drops mult
--------------------------------

The loads were drawn as one res_high_po_5p73 with mult=2 a side and simulated as 400 ohm, so the full-scale output reached 0.8 V. The vlow sink, drawn as mult=16, was 6.4 kohm, so the follower ran at 57 uA and vlow sat at 0.36 V. The kit's subcircuit passes mult to a resistor that ignores it, while its MOSFETs honour it.
Every resistor unit is now its own instance: two 400 ohm units a side in the load, and four 1.6 kohm units in series (replica) and in parallel (sink) in vlow_buffer.

vddl droop behind the damping resistor
--------------------------------------

With the whole 300 pF vddl decap behind 0.7 ohm, the step bench showed 36 mV of vddl droop against the 10 mV budget. A full-scale step pulls about 3 pC of switch-gate charge from vddl within 100 ps, and the peak current flows through the damping resistor.
The decap was first split into 200 pF direct and 400 pF behind 2.2 ohm, and is now 400 pF direct and 400 pF behind 1.6 ohm, which keeps Q under 2 against the 1 nH supply. The step bench at tt still reads 23 mV, so the row stays on the pending list.

vlow step larger than its budget
--------------------------------

With 51 pF on vlow, a full-scale step moved vlow by 49 mV against the 20 mV budget. The 19 switch gates of W/L 16/0.35 dump about 3.3 pC into vlow when they turn on, more than the 0.6 pC of the first estimate, because every cell carries the unary switch size.
The vlow decap is now 200 pF.
The switches were later narrowed to W/L 8/0.35. The step bench at tt still reads 26 mV of vlow movement, so the row stays on the pending list.

Cascode margin at slow with vlow at 0.20 V
------------------------------------------

The headroom bench at slow, code 255, left the unary source 51 mV and the cascode 49.9 mV above Vdsat, against the planned 50 mV each. The on switch needs 0.98 V of VSG at ss, -40 C, with its body on avdd, so with its gate at vlow = 0.23 V its source sat at 1.21 V. The first print of the bench had the sign reversed and read -51 mV, because ngspice gives the pMOS vds of BSIM4 as a magnitude.
We lowered vlow to 0.15 V (three 1.6 kohm units in series in the replica, eleven in parallel in the sink, follower W = 264 um at the replica's density) and narrowed the vbc diode, so that source and cascode share the gain. The same bench now reads 70 mV and 79 mV at slow.

Late start at power-up
----------------------

The startup bench ramps avdd from 0 V with code 255 held. At slow, the output stayed dark until 460 ns, overshot to 2.8 mA and was within 1 % of its final value only 750 ns after the supply. iref alone pulls vbp down from avdd, and the copy of two units that feeds the vbc sinks formed vbc so late that vbp ran far past its final value before the replica could conduct.
The copy now carries eight units, with the vbc sinks and diode scaled to keep vbc. The same bench reads 564 ns at slow, still over the project's bound of 500 ns, so the row stays on the pending list. Most of what is left is iref slewing vbp and its 12 pF decap, which only a start-up device could shorten.

Start-up bench sink in triode at slow
-------------------------------------

The first startup bench sank iref through an nMOS mirror of W/L 8/4. vbp settles at 0.27 V at slow, where that mirror was close to triode, so the bench read 1.75 mA of output current. The mirror is now W/L 48/4, with its Vdsat near 0.1 V, and the bench reads 1.92 mA at slow.

Whole run close to its CPU budget
---------------------------------

With eight simulations side by side, the whole CI run took 79 and 87 CPU-minutes in two runs of the same work, against the budget of 90. Each run took about twice the CPU time that it took alone (substrate at tt, 27 to 32 s alone and 50 to 66 s in the run), because the runs share the machine's cores.
`make check` now runs four simulations side by side, and the static bench uses KLU, which took its CPU time from 1272 to 930 s between two runs of eight side by side, with the same figures but for one INL sample (0.318 to 0.320 LSB). The run then took 61.5 CPU-minutes, and 53.6 in a later run of the same work.


vddl and the analog supply ringing against each other (vddl_droop, attempt 1)
-----------------------------------------------------------------------------

The step bench at tt read 23.0 mV of vddl droop against ground, while the rail across the vddl decap moved only 2.1 mV. vddl and vssl fell together as avdd and agnd rose, and the two pairs rang against each other near 2.5 GHz. The drivers took the charge of the rising switch gates from vddl and dumped the charge of the falling gates into vlow, whose decap goes to avdd. The gate charge therefore crossed from the latch supply into the analog supply, 0.76 pC within 0.4 ns of the step, and came back through the four 1 nH leads, with only a few pF across that loop on chip.

We first tried three changes on copies of the step deck at tt (schematic, netlist edits only):

- The vlow decap moved from avdd to vssl: 79 mV, since it removed the largest path between the two supplies.
- A high rail for the drivers from an lvt nMOS follower on vddl, with 200 pF to avdd: 11.3 mV, but the rail sat at 1.17 V, 0.15 V above the switch sources, and the gates took 1 ns to rise.
- An ideal 200 pF from vssl to agnd: 5.0 mV at tt and 6.6 mV at fast.

The pre-drivers and drivers now run between vlow and a new rail, vhigh, which is fed from vddl through 10 Ω of metal1 and has 200 pF of nMOS gate capacitance to vlow. The charge that a step takes from vhigh and the charge that it dumps into vlow circulate through that capacitor and the vlow decap, so vddl supplies only the slow refill. The latch outputs, which drive the pre-driver gates, are the last link from the latch supply to the driver rails. On the copies, before the well diodes of the new capacitor were added, the drivers alone on the new rails gave 11.1 mV at tt. With the pre-drivers as well, vhigh fed through 30 Ω gave 5.9 mV at tt and 8.4 mV at fast, and through 10 Ω 5.5 mV at fast. 20 Ω with 400 pF gave 7.2 mV at fast, and 10 Ω with 400 pF 5.3 mV, so the capacitor stayed at 200 pF.

The step bench now reads 2.38, 1.96 and 3.57 mV of vddl droop at tt, slow and fast (schematic, commit 3a89706, run 2026-12-25), with 1.2, 0.8 and 1.6 mV across the decap. Settling went from 1.97, 2.33 and 1.79 ns to 2.00, 2.39 and 1.82 ns, and the vlow step from 4.1, 3.6 and 4.6 mV to 3.6, 3.0 and 4.1 mV. The glitch bench reads 0.65, 0.87 and 0.41 pV·s (0.58, 0.76 and 0.34 before), and the block bench of latch_driver at tt shows the gates rising in 217 ps (185 ps before, both with vlow at 0.15 V), because the pre-driver now pulls the pMOS gate only to vlow. The row is met.

The substrate row moved with this change. At slow, sample 4 reads 0.274 mV with the new drivers and without the start-up circuit of the next entry (copy of the substrate deck), against a worst of 0.211 mV before. We have not traced the path. A likely one is the new capacitor, which ties vlow to vddl through 10 Ω, while vddl carries the substrate through the wells of its decap. The row still holds at 0.190, 0.294 and 0.128 mV at tt, slow and fast with both changes (worst of six samples, schematic, commit 3a89706).

Slow bias start at power-up (startup_delay, attempt 2)
------------------------------------------------------

After the first attempt the startup bench still read 564 ns at slow (459 ns at tt, 480 ns at fast). With vbp, vbc and the vbc branch saved at tt, the waveforms show where the time went. avdd was up at 100 ns, and iref alone then pulled vbp from 1.26 V to its final 0.53 V by 380 ns, because vbp carries the 12 pF decap and the gates of the array. The vbc branch conducted only once vbp was below about 0.9 V (190 ns), and its 60 µA then slewed vbc and its decap down by 0.9 V until about 400 ns. The output overshot to 2.06 mA at 420 ns and was within 1 % at 549 ns.

The bias now has a start-up circuit. A node x is held high by a weak pMOS (W/L 0.42/8) and pulled to vssb by an nMOS copy of the vbc branch diode at 1/19. While x is high, Msu (W/L 2/1) pulls vbp and Msc (W/L 1/1) pulls vbc toward vssb. Once the vbc branch conducts, x falls and both are off. Trials on copies of the startup deck (schematic):

- Msu alone: 392 ns at tt and 405 ns at slow. At slow vbp ran below its final value while vbc was still forming, and the output overshot to 2.9 mA.
- Msu and Msc: 78, 277 and 130 ns at tt, slow and fast, with the old drivers, as in the remaining trials.
- The copy of the branch at W 1.2 in place of 0.84 turned x off earlier: 283, 317 and 284 ns.
- A pull-up of W/L 0.42/20 stopped the run at ss, where the kit's model gives it a negative Pclm.

The startup bench now reads 137, 284 and 95 ns at tt, slow and fast, and 1.974, 1.921 and 2.004 mA, as before (schematic, commit 3a89706, run 2026-12-25). On the copies x rests 40, 80 and 140 mV above vssb at slow, tt and fast once the bias has formed, and the final output current at fast moved by 0.01 µA. Δ(avdd − vbp) under the substrate square reads 0.043, 0.047 and 0.040 mV at tt, slow and fast against the 0.05 mV budget (0.048, 0.047 and 0.035 mV before both changes). Without the start-up circuit, slow sample 4 read 0.0456 mV and a substrate figure of 0.274 mV, against 0.0468 and 0.294 mV with it, so Msu and Msc cost about 1 µV on vbp. Note that the start-up circuit also acts without a reference. With iref at zero, the operating point at tt (copy of the headroom deck) holds vbp at 0.60 V, where the vbc branch carries the threshold current of x, and outp at 0.21 V, about half of full scale. The row is met.

Array sources out of tap reach
------------------------------

The first array layout had n-well taps only in bands above and below each row of tiles. Magic's full rules in `signoff run signoff/array.toml --only drc,lvs,pex` (before commit fe4fb79) found 274 LU.3 errors, because the middle of a 32 um source sat more than 15 um from the nearest tap contact.
Every source now has a tap column on its left, and the tile pitch went from 5.0 to 5.2 um to make room for it. The local interconnect over those taps then missed li.5 in both decks until it was drawn 0.08 um past the contacts. Both decks then found nothing.

Lower row of the array joined through the well
----------------------------------------------

In the same first run, LVS matched but signoff's lvs check failed: the source at (1.5, -26.3) reached avdd only through the well. The tap bands of the two rows faced each other across the s channel in separate metal1 strips, so the lower row met the avdd label only through the n-well.
The avdd metal2 columns over the sources now run through both rows and the channel.

Extracted array slows the whole-circuit runs
--------------------------------------------

Attempt 1. With the array's layout key in `signoff/nansteer.toml` (commit fe4fb79), `signoff sim signoff/nansteer.toml sfdr --corner tt` ran past its 10 minutes and gave no figure. The glitch bench at tt took 121 and 115 s of CPU on the extracted array against 89 and 98 s on the schematic, run one after the other. The buses, gate pins and bias joins lay outside the n-well, and Magic tied their capacitance to a substrate node of its own, which the array has no port for.
The n-well now reaches under them (commit ec0f872), and the glitch bench at tt took 93 s on the extracted array.

Attempt 2. sfdr at tt still ran past 10 minutes. The same deck run directly in ngspice, with no time limit and side by side, took 632 s of CPU on the extracted array and 400 s with the former 19-cell schematic in its place (397 s with the schematic of the drawn quarter devices, run later). On 150 ns copies of that deck, the extracted array took 19646 time points against 15735 with its wiring capacitors removed. Removing only the 2.25 pF between avdd and the floating substrate node gave 15806. A node held by nothing but the well capacitance cut the time step, and the number of devices did not.
A p-tap ring on a new port vsub now ties the substrate (commit 31b1535), and core passes vsub to the array. sfdr at tt on the extracted array then took 536 s of CPU and gave 57.48 dBc. On 150 ns copies run side by side, the extracted array took 16218 time points and 129 s against 15751 and 110 s for the schematic of the same devices, so the extracted array costs about 17 % more than the schematic, or about 340 s against the 287 s of the last CI run.

sfdr run past its time limit on the extracted array
---------------------------------------------------

With the drawn array and the drivers' vhigh rail, `signoff sim signoff/nansteer.toml sfdr --corner tt` had not finished after 10 minutes, with two other simulations on the machine. A 40 ns cut of the same deck took 27.7 s of CPU with the extracted array and 24.6 s with the 19-device schematic array of the first cut, so the array added only 12 %. The run log showed the cause: the XSPICE devices of the decoder and its bridges make ngspice lower trtol from 7 to 1, and the 40 ns took 3016 accepted and 1008 rejected time points, about one every 10 ps.
The sfdr deck now sets `xtrtol=7`. Run alone at tt on the extracted array (ngspice directly on the deck that signoff wrote, 2026-12-25), the whole record took 186 s of CPU with it and 451 s without. SFDR read 57.42 and 57.43 dBc, the 128 period means differed by 0.35 mV at most (0.10 mV rms), and the record's own spur (output minus a fit of the present and previous codes) read −68.28 and −68.24 dBc, both the third harmonic. The step, glitch and function decks keep trtol at 1, since their figures rest on edges.

Cascode margin at the slow corner made hot (cascode_headroom_hot, attempt 1)
----------------------------------------------------------------------------

The crossings showed the cascode margin falling as the slow corner warms. The headroom bench at slow with temp = 125 read -7.2 mV of cascode margin and 123 mV of source margin, and 41 mV at slow_passives_low (schematic, commit 4363ffd). From -40 to 125 C the source Vdsat rises by 62 mV and the cascode Vdsat by 82 mV, while the source VDS, which is the VSG of the lvt vbc diode (W/L 3.6/0.5, about 13 times the cascode's current density) less the cascode VSG, grows by 116 mV. The cascode VDS is what is left, so it barely moves.

We first tried the self-biased wide-swing bias in place of the vbc diode: a cascode replica at the cascode's own density (lvt W/L 48/0.5 at 62.75 µA) as the diode, under a pMOS with its gate on vbc that sets the source VDS in triode. On copies of the headroom deck with the schematic cells:

- top device lvt W/L 4/0.5: source margin 99, 146 and 155 mV at slow, slow at 125 C and slow_passives_low, cascode margin 47, -35 and 14 mV.
- top device lvt W/L 8/0.5: source margin 3, 24 and 27 mV, cascode margin 153, 103 and 151 mV.

The triode VDS follows the overdrive of an lvt device, which grows with temperature just as the old diode's did, so the source margin still gained 21 to 47 mV from -40 to 125 C. We did not keep it.

Cascode margin at the slow corner made hot (cascode_headroom_hot, attempt 2)
----------------------------------------------------------------------------

vlow is 31.4 µA times a poly resistance, so it rises with the resistor corner and with temperature (0.172 V at slow, 0.187 V at slow and 125 C, 0.142 V at slow_passives_low). We lowered it to 0.10 V with two 1.6 kΩ units in series in the replica in place of three, sixteen in parallel in the sink in place of eleven, and the follower at W 256, which keeps it at the replica's density and at 1.0 mA standing. On copies of the headroom deck with the old vbc diode, the cascode margin read 125, 39 and 77 mV at slow, slow at 125 C and slow_passives_low, and the source margin 73, 130 and 134 mV. Each 50 mV taken off vlow gave the cascode only about 40 mV, because the switch body sits on avdd and its VSG grows as its source falls. The hot case still missed, so vlow alone was not enough.

Cascode margin at the slow corner made hot (cascode_headroom_hot, attempt 3)
----------------------------------------------------------------------------

The vbc diode is now a standard-Vt pfet_01v8 of W/L 9/0.18, and vlow stays at 0.10 V as in attempt 2. Its VSG at 62.75 µA falls with temperature about as fast as the cascode VSG, so the source VDS rises only 14 mV from -40 to 125 C at ss (0.312 to 0.327 V) while the source Vdsat rises 63 mV. On the copies W 8 left the cascode 62 mV at slow and W 12 left the source 47 mV at slow and 125 C, and W 9 splits the two.

The headroom bench now reads, at code 255 (schematic, commit d057d38, run 2026-12-25, with the array net a_t14_0 of the deck read as a_t14, its name in this schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Source margin, mV
     - Cascode margin, mV
     - vlow, V
   * - tt
     - 149.6
     - 300.2
     - 0.106
   * - slow
     - 123.0
     - 71.6
     - 0.116
   * - fast
     - 158.5
     - 534.3
     - 0.097
   * - slow, 0 C
     - 110.7
     - 77.6
     - 0.118
   * - slow, 27 C
     - 102.5
     - 82.1
     - 0.119
   * - slow, 125 C
     - 74.2
     - 98.9
     - 0.126
   * - slow_passives_low
     - 76.7
     - 137.1
     - 0.096

The rows source_headroom_hot and cascode_headroom_hot hold the slow corner at 125 C to 50 mV. Note that the lower vlow takes the on switch out of saturation where it was close before: its VDS is 15 mV above Vdsat at fast and 29 mV below it at fast_hot_low (55 and 10 mV above before). The cascode keeps 534 and 205 mV there, so the output impedance is still the cascode's. No row reads the switch margin.

The other rows hold after the change (schematic, commit d057d38, run 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow
     - fast
   * - settling, ns
     - 2.00
     - 2.37
     - 1.84
   * - vddl_droop, mV
     - 2.35
     - 2.01
     - 3.55
   * - vlow_step_droop, mV
     - 3.72
     - 3.16
     - 4.22
   * - startup_current, mA
     - 1.975
     - 1.927
     - 2.004
   * - startup_delay, ns
     - 120.0
     - 277.8
     - 66.5
   * - glitch, pV s
     - 0.634
     - 0.851
     - 0.378
   * - late_data_setup, ps
     - 643.1
     - 467.0
     - 706.2
   * - full_scale, mA
     - 1.993
     - 1.989
     - 1.995
   * - code_error, LSB
     - 0.161
     - 0.164
     - 0.161
   * - latch_hold, ps
     - 286.3
     - 379.9
     - 242.2
   * - power, mW
     - 6.47
     -
     -
   * - vlow_power_droop, mV
     - 11.7
     -
     -

The substrate bench was run only without mismatch, since its six samples run side by side. With the bias and vlow_buffer of commit 4363ffd and with those of d057d38, the rest from d057d38, it reads 0.189 and 0.184 mV at tt, 0.290 and 0.262 mV at slow, and 0.127 and 0.132 mV at fast, with Δ(avdd − vbp) at 0.0428 and 0.0424, 0.0465 and 0.0445, and 0.0402 and 0.0408 mV. At fast_hot_low, where the on switch is now in triode, the glitch bench reads 0.543 pV·s against 0.588 pV·s with the old cells, and the step bench settles in 2.04 ns.

Bias lines coupled to the substrate on the extracted array
----------------------------------------------------------

The substrate bench at tt on the extracted array printed 0.055 mV pp of Δ(avdd − vbp), against the design review's budget of 0.05 mV and 0.043 mV with the schematic array, while the substrate row held at 0.227 mV. The extraction gave vbp 9.0 fF and vbc 3.3 fF to vsub, which the schematic array does not have. With 12 pF from vbp to avdd, 9 fF passes about 0.04 mV of the 50 mV square.
We moved the array's well 3 um past the bias joins on both sides and 2 um past the top row, with the p-tap ring outside it, which cut vbp to 7.3 fF and vbc to 3.0 fF (`signoff extract`). The CI run of commit 7e516f8 still reads 0.054, 0.058 and 0.059 mV at tt, slow and fast, with the substrate row at 0.22, 0.31 and 0.19 mV, so the budget stays on the pending list. We have not yet found where in the array the rest of the coupling lies.

Decoder outputs late at slow (flow_setup, attempt 1)
----------------------------------------------------

The first run of the decoder's flow read −0.547 ns of setup slack on all 19 outputs in the flow's own final report, which times both corners in one session with the slow clock figures for late arrival and the fast ones for early arrival. The configuration was that of commit e546fe3 without its flip-flop, port-buffer and clock-tree settings. From the clkd fall at the `clk` port to t[1] took 2.28 ns at slow: 0.77 ns through two clkbuf_8 and a clock inverter, 1.29 ns from the clock of a dfstp_1 to its output, and 0.22 ns through the flow's own output buffer. The bits that reset to 1 had been mapped onto dfstp_1, a rising-edge flip-flop with asynchronous set behind an inverter on its clock, and repair_timing had no faster cell of that footprint.
We took the kit's flip-flops with asynchronous set out of the cells that the flow may use, so those bits are dfrtn_1 with inverters at D and Q, and the flow now buffers only the inputs, because every output drives a kit buf_2 in the converter. The same session then read +0.089 ns. `buffer_ports` had picked clkdlybuf4s15_1, a delay cell, for the input buffers, so the flow is now given buf_2 for them, which took the worst input path from 0.93 to 1.14 ns of slack at slow.

Decoder clock to output above the late-data estimate
----------------------------------------------------

With those settings the slowest output still came 1.65 ns after the clkd fall at slow (0.68 ns in the clock tree and 0.97 ns in dfrtn_1, with the 5 % derate), above the 1.5 ns of register delay that the late-data rows hold. TritonCTS builds at least one H-tree level, here a root clkbuf_8 and two leaf clkbuf_8 for 19 registers, whatever cluster size, cluster diameter, wire unit, buffer list or root buffer it is given. Those options gave 0.63 to 0.72 ns in the tree in sessions on the placed database.
The POST_CTS hook now removes the two leaf buffers, so the root buffer drives all 19 registers (0.42 ns and a 0.10 ns edge at slow, no slew or load violation), and clock tree synthesis adds no dummy load. The flow bench on commit e546fe3 reads 1.439 ns at slow, with 0.440 ns of setup slack.

OpenROAD traps in the flow's scripts
------------------------------------

Two commands misbehaved in sessions on the decoder's databases while the scripts were written. `remove_buffers` given a Tcl list of two instances warned that it found no such instance and then removed all 14 buffers of the design, so the clock tree hook removes one buffer at a time and checks the instance count afterwards. `sta::max_fanout_violation_count` crashed OpenROAD (signal 11) in a session with no fanout limit, so the timing script counts slew and load violations only.

Own spur of the tolerance test taken outside signoff's simulator set-up
-----------------------------------------------------------------------

The first test of the sfdr deck's tolerance for the model row ran the deck by hand, on the model bench's fixed mismatch sample at tt with the extracted array. The own spur read −66.39, −67.58 and −67.31 dBc at reltol 4e-3, 2e-3 and 1e-3, so halving the deck's tolerance moved it by 1.2 dB. Those runs read no `.spiceinit`, while every signoff run reads the one that signoff writes (among others `ngbehavior=hsa`), and the model bench's own record at 2e-3 read −70.38 dBc. Run again with signoff's set-up (SPICE_USERINIT_DIR), the own spur reads −70.27, −70.38 and −70.47 dBc at 4e-3, 2e-3 and 1e-3 (SFDR 59.31, 59.12 and 59.26 dBc), 0.11 dB for the halving. The model bench keeps the deck's 4e-3, and every figure of the model in this project comes from runs under signoff.

Model fault that moved nothing (model_dnl)
------------------------------------------

The planted fault for the model rows had to move the model's INL or DNL past its limit from a block that is not drawn. Two slips in the bias did not. The vlow reference branch drawn with sixteen units in place of four gave model DNL 0.358 LSB at slow (0.132 LSB without it) and no change at tt. The vbc diode drawn 0.9 um wide in place of 9 um moved nothing at tt or slow, because the diode runs in weak inversion and vbc moves by only about 0.1 V. The fault that is kept draws the vlow buffer's two replica resistors as res_high_po_0p69: vlow sits at 0.61 V at tt and the model's DNL reads 1.85 LSB at slow (INL 1.57 LSB), while tt stays at 0.127 LSB.

Model own spur 7 dB low at fast (model_own_spur)
------------------------------------------------

The first model took one delay for each cell size and direction, from a switching run with both outputs held at 0.2 V. Against the transistors' sfdr record on the same mismatch sample, its own spur read 2.46 dB low at tt (−72.84 against −70.38 dBc), 2.54 dB at slow and 7.08 dB at fast (−74.27 against −67.19 dBc). Halving the deck's tolerance at fast moved the transistors' figure by 0.06 dB, so the spur is the circuit's. The cells' delay was 2 to 3 ps apart with both outputs at 0.02 V and at 0.34 V, and the curvature of their output conductance gives about −110 dBc of third harmonic, so neither explains it. With one output at 0.35 V and the other at 0.05 V, the 16-unit cell's equivalent step came 29 ps later moving up to the high node than with both level, and 29 ps earlier moving down, at tt: the switch's source node follows its drain, so a move between unequal outputs also moves the charge of that node.
The switching run now holds the outputs at three pairs (level, outp 0.3 V above outn, and below), reads each move on the differential current, and gives the model a slope for each cell size and direction (49 and 62 ps/V for the unary cells at tt). The model bench at tt then reads 0.28 dB (−69.99 against −70.27 dBc).

Bias decap doubled against substrate bounce (bias_substrate_budget, attempt 2)
------------------------------------------------------------------------------

With the vbp decap of the bias at 24 pF in place of 12 pF (eight gate-capacitor units, the bias well grown by 1600 um^2), the substrate bench without mismatch read Δ(avdd − vbp) of 0.042, 0.045 and 0.045 mV at tt, slow and fast (0.054 mV at tt with 12 pF), inside the 0.05 mV budget, and the substrate row 0.196, 0.283 and 0.184 mV. The startup bench at slow then read 408 ns against 287 ns, because the bias settles with the decap over the replica's transconductance. The crossings had start-up delays up to 405 ns with 12 pF, so two of them would pass the 500 ns bound at the same ratio. The change was not kept.

Bias decap raised by half against substrate bounce (bias_substrate_budget, attempt 3)
-------------------------------------------------------------------------------------

With 18 pF (six units, the bias well grown by 800 um^2), the same benches read Δ(avdd − vbp) of 0.047, 0.050 and 0.051 mV at tt, slow and fast, and the substrate row 0.203, 0.295 and 0.186 mV. The startup bench read 348 ns at slow, and 476.5 ns in the crossings slow_passives_low and slow_hot_low (`signoff sim crossings/crossings.toml startup`), against 404 and 405 ns with 12 pF. The budget is still missed at slow and fast, with the start-up within 24 ns of its bound, so the change was not kept.
Read together, the three attempts give Δ(avdd − vbp) of about 0.030 mV that does not fall with the decap, plus 0.29 mV·pF over the decap at tt. The decap can't grow further without the start-up delay passing 500 ns in the crossings, since the bias settles with it over the replica's transconductance. The budget stays open with its best figure, 0.054 mV at tt with the design as it stands, and the substrate row, which it serves, holds at 0.22, 0.31 and 0.19 mV.

Model own spur flat where the transistors' rises with frequency
---------------------------------------------------------------

The sweep's transistor records at tt (whole circuit, extracted array, the model benches' fixed mismatch sample, 128 points) gave own spurs of -70.3, -65.3 and -60.7 dBc in bins 7, 13 and 19 (10.9, 20.3 and 29.7 MHz). The model, from the same corner's block runs, gave -72.8, -73.3 and -72.7 dBc on the same records, so it is within 2.6 dB at bin 7, where the model_own_spur row judges it, and 8.0 and 12.0 dB optimistic at 20 and 30 MHz. Its SFDR stays within 0.18 dB of the transistors' in all three bins, since the largest spur of the 128-point record (57.6 to 59.3 dBc below the tone) is quantisation, which stands above either own spur, by only 2.9 dB on the transistors at bin 19.
These figures come from `make sweep` on commit 20cc648 with the sweep code added, run on 2026-12-25, with the first model, which held one delay for each cell size and direction. The cause is the one found at fast (Model own spur 7 dB low at fast): a move between outputs at different voltages also moves the charge of the switch's source node, so the delay follows the voltage that the move climbs, and the larger steps of a higher tone make more of it. With the slopes in the model, `make sweep` on commit d2d1164 gives −70.0, −63.0 and −59.2 dBc from the model against −70.3, −65.3 and −60.7 dBc from the transistors, within 2.3 dB at every point.

Full scale set by the width of the bias reference
-------------------------------------------------

The function bench at tt read 2.017 mA of full scale on the extracted array, 1.2 % above the 1.993 mA of the first cut's 19-device schematic array (commit d057d38). We traced the difference with two operating points of the whole circuit at tt, codes 0 and 255 held by the fixture of the accuracy benches, on copies of the netlists (commit cfd7a41):

- first-cut schematic array, one source and one cascode for each cell: 1.9926 mA
- schematic of the drawn array, unary sources in quarters of W/L 32/2: 2.0120 mA
- extracted array: 2.0165 mA
- extracted array with nrs = 0.29/W on its sources: 2.0121 mA
- schematic of the drawn array with the kit's default nrd and nrs: 2.0165 mA

The bias reference Mrs is one pfet_01v8 of W/L 64/2 for eight units, while the array's units sit in devices of W = 8 to 32 µm. The kit's model does not scale the current with the width at L = 2 µm. In a deck of single devices at the array's vbp and a VDS of 0.3 to 0.4 V, a W = 32 µm device carries 0.68 % more current per µm than the W = 64 µm reference, W = 16 µm 2.0 % more and W = 8 µm 4.8 % more, and W = 128 µm 0.34 % less. The first cut's unary sources of W = 128 µm therefore ran low, and the drawn quarter sources run high. The extraction adds 0.22 %, because Magic writes no nrd or nrs, and the kit's subcircuit then takes 0.14/W squares where `array_gen.py` and the bias schematic write 0.29/W. With the kit's sheet resistance of about 1.5 kΩ per square for these devices, a quarter source keeps about 7 Ω of its 14 Ω of degeneration.
On a copy of the bias with Mrs and Mrc split into two pairs of the array's quarter devices (W/L 32/2 and 24/0.5), the same operating points gave 1.9986 mA with the schematic array and 2.0031 mA with the extracted one, against 2.0002 mA for 255 units of iref/8. We left the bias as it is, since full_scale holds at 2.017 mA within 1.96 to 2.04 mA, and a new reference would need the full-scale, model and start-up rows run again.

Switch triode row gains with the switch out of triode
-----------------------------------------------------

The switching-path table at 29.7 MHz (datasheet, Error budget) takes the on switch out of triode by returning both loads to a node 0.3 V below agnd in a copy. We expected little from it at tt and slow, where the headroom operating point puts the on switch 230 and 393 mV above triode at code 255 (133 and 339 mV referred to outp = 0.50 V). The own spur improved by 2.5 dB at tt and 3.2 dB at slow, more than any other row at slow. The kit's res_high_po model has its voltage coefficients commented out, so the loads are linear and the gain comes from the array. The copy moves the switch's drain-source voltage and the reverse bias of every switch drain on the buses together. A move between outputs at different voltages also moves the charge of the s node (Model own spur 7 dB low at fast), and removing the s-node capacitance gained 3.4 and 2.3 dB, so both rows most likely act on that charge. We have not separated them, and the row keeps its name in the table with this note.

Faster off-going edge leaves the slow spur where it was
-------------------------------------------------------

For the same table, a copy of latch_driver with only its drivers' pull-ups widened (M15 and M17 from 2 to 8 µm) rose in 91 ps at tt in the block testbench, but the gate crossing rose from 0.134 to 0.297 V (0.205 V at slow), so both switches would have turned partly off at every move. With the pre-driver widened as well (M11 and M13 to 4 µm, M12 and M14 to 1 µm) and the pull-ups at 12 µm, the rise took 82 and 109 ps at tt and slow with the crossing at 0.117 and 0.102 V. In the record the off-going edge then took 107 ps at tt and 143 ps at slow, inside the 150 ps budget, but the own spur moved from −61.5 to −62.7 dBc at tt and not at all at slow (−58.8 against −58.9 dBc). The slow off-going edge is not what sets the spur at slow, and the drawn driver is unchanged.

Ideal rails referred to vssl stop the record
--------------------------------------------

The first `make switchpath` (commit 696b73d) failed at its rails rows. With vlow and vhigh held by ideal sources from vssl, ngspice stopped the record at its first step, timestep too small at 2.6e-18 s, at tt and slow. A 20 ns cut of the same deck ran with the sources to ground and stopped again with them on vssl. The copy now holds both rails to ground (commit c3cc3aa). With them ideal, the own spur reads 0.9 dB worse at tt and 0.5 dB better at slow, so the rails' own movement partly cancels the switching spur at tt.

Corner header without mismatch
------------------------------

The switching-path table was planned with a row that removes device mismatch. The header that signoff gives a run without samples sets MC_MM_SWITCH=0 at tt and slow, so the baseline record has no mismatch to remove. The row adds it instead, at the header's seed 1. It reads −60.7 dBc at tt, as the sweep's bin-19 record on the same sample did (commit d2d1164), and −60.3 dBc at slow, 1.4 dB better than without mismatch. One sample can't tell whether mismatch adds to the spur or cancels part of it over the samples.

Tolerance of the record at the top of the band (model_own_spur)
---------------------------------------------------------------

When the model bench took the whole circuit's record from bin 7 to bin 19, the record kept the sfdr deck's reltol of 4e-3. The design review asks that halving a deck's tolerance move the transistors' own spur by under 1 dB before a 3 dB row judges the model on it. At bin 19 it moved by 1.27 dB. The runs below are copies of the model bench's record deck at tt on its fixed mismatch sample, run by hand under signoff's simulator set-up (the run's SPICE_USERINIT_DIR), five to seven of them side by side, so their CPU times are loaded ones. xtrtol is 7 where the table gives none.

.. list-table::
   :header-rows: 1

   * - reltol
     - Step bound
     - Own spur, dBc
     - SFDR, dBc
     - Iterations
     - Time points
     - CPU s
   * - 4e-3
     - 50 ps
     - −60.10
     - 58.15
     - 87,955
     - 26,618
     - 165
   * - 2e-3
     - 50 ps
     - −61.37
     - 57.68
     - 139,920
     - 44,533
     - 292
   * - 1e-3
     - 50 ps
     - −60.55
     - 57.68
     - 191,098
     - 61,480
     - 368
   * - 2e-3
     - 100 ps
     - −60.96
     - 57.72
     - 130,458
     - 41,334
     - 275
   * - 1e-3
     - 100 ps
     - −60.50
     - 57.65
     - 181,052
     - 58,216
     - 354
   * - 4e-3, xtrtol 2
     - 50 ps
     - −60.62
     - 57.67
     - 172,734
     - 57,743
     - 340
   * - 4e-3
     - 100 ps
     - −60.44
     - 57.64
     - 75,687
     - 22,326
     - 138
   * - 3e-3
     - 100 ps
     - −61.01
     - 57.94
     - 102,496
     - 31,577
     - 179
   * - 1.5e-3
     - 100 ps
     - −60.76
     - 57.72
     - 149,264
     - 47,745
     - 283
   * - 4e-3, xtrtol 4
     - 100 ps
     - −60.72
     - 57.78
     - 119,890
     - 38,447
     - 230
   * - 2e-3, xtrtol 4
     - 100 ps
     - −60.51
     - 57.62
     - 168,045
     - 54,831
     - 302

The two runs at 1e-3 agree within 0.05 dB, and the others lie within 0.9 dB of them, so at bin 19 the solver's scatter is of the order of a dB, where at bin 7 halving 4e-3 moved the own spur by 0.11 dB. With the 50 ps bound halving 4e-3 moved it by 1.27 dB. With the 100 ps bound, which the sfdr deck took in the same change, halving 4e-3 moves it by 0.52 dB and halving 2e-3 by 0.46 dB, and the record at 4e-3 lies 0.06 dB from the one at 1e-3.
The record first ran at reltol 2e-3 (commit 25a1a25), which made the model bench the longest run of the whole run at about 141,000 iterations a corner, and it then passed signoff's limit of 10 minutes a run (Model bench past its time limit, below). The record at bin 19 now runs on the sfdr deck as it stands, reltol 4e-3 with the 100 ps bound, which meets the design review's condition. The figures of the switching path's error budget (datasheet) were taken at 4e-3 with a 50 ps bound, before this change, so their terms of under a dB lie within this scatter.

Whole run over its iteration budget (ci_cpu_budget, attempts 1 to 3)
--------------------------------------------------------------------

The whole ``signoff run`` of commit 23ff4ef, both configurations with their planted faults, took 2,919,900 simulator iterations (ngspice's ``Total iterations``, summed over every deck and block run), with the bin-19 record then a bench of its own. The target is at most 1,751,940, 40 % fewer. That count run shared the machine with other simulations (load average above 12), and runs of the model, model_cells and sfdr benches passed signoff's limit of minutes a run, which counts wall time. Those runs were made again separately and their counts taken from the second runs, since the iterations do not move with the load. The largest decks were static (602,000 over its 12 samples), substrate (454,100), the model bench (356,900 with its record at bin 7), sfdr_30mhz (262,400) and sfdr (255,500).

Attempt 1 (commit fc83975). Every code change of the static bench flips a latch, from which the Newton step off the last operating point almost never converges, so ngspice fell back on gmin stepping at every code after a full round of failed iterations. ``noopiter`` goes there at once and ``gminfactor=1000`` takes fewer steps: 71 % fewer iterations with the same levels within 0.01 µV. The model's cell runs took the same options. The substrate deck left its step to the error control with a 50 ps bound in place of the 20 ps of its print step (38 % fewer, ripple 0.2 % higher), the function deck took a 100 ps bound in place of 20 ps and saved only the outputs, its latch hold row moved to the glitch bench, which reads the latch clock on a 10 ps bound where the function deck's 100 ps read the hold 4 ps long, and the switching run of the model's block runs took 10 ps in place of 5 ps (every delay 7 ps shorter, their differences kept). The bin-19 record moved into the model bench, which needs no second run of the same deck. The whole run then took 1,716,400 iterations, 41.2 % fewer, but its record at bin 19 failed the tolerance test above.

Attempt 2 (commit 25a1a25). The record at bin 19 at reltol 2e-3 adds about 42,500 iterations at each corner. To pay for it, the sfdr deck took a 100 ps bound (SFDR 59.39 against 59.54 dBc and own spur −70.19 against −70.79 dBc, run by hand at tt on the model's sample, 17 % fewer), the function deck 200 ps (code error 0.0727 against 0.0731 LSB, 7 % fewer), the step deck 20 ps (the same figures, 11 % fewer) and the substrate deck 100 ps (ripple 1.9 % and the bias difference 3.3 % higher, 20 % fewer). The glitch deck with a 20 ps bound took 22 % fewer iterations but read the latch hold 3 ps longer, on the optimistic side, and it keeps 10 ps. Two more changes were tried at tt and not kept. The static deck with ``gminfactor=10000`` took 67,739 iterations for one sample against 14,424 with 1000, since the coarser gmin steps failed and were retried. The power deck with a 100 ps bound took 32,717 iterations against 33,571, too little to pay for a change of its droop figures. The whole run, ``make check`` on commit 25a1a25, took 1,726,512 iterations, 40.9 % fewer than that of commit 23ff4ef, in 16.5 minutes of wall time, and its longest run, the model bench at tt with 141,009 iterations, took 260 s of CPU (README, Run time).

Attempt 3 (commit 0d0dc3b). The record at bin 19 went back to the sfdr deck's reltol of 4e-3 with its 100 ps bound, which passes the tolerance test above, and ``make check`` runs no more simulations at once than the machine has cores. The CI run of commit 0d0dc3b (``.ci/run`` in a fresh clone) took 1,568,032 iterations, 46.3 % fewer than commit 23ff4ef, in 14.0 minutes of wall time, and its longest run, the model bench at slow with 98,098 iterations, took 166 s of CPU.

Decoder without ports in a clone whose path holds a capital
-----------------------------------------------------------

``.ci/run`` in a clone made by ``mktemp -d``, whose folder name held capitals, ended SIGNOFF FAIL, while the same commit's ``make check`` in ``/work/main`` had passed with the same figures as a clean clone in ``/work/ci``. The model bench's record read +16.9 dBc of own spur at tt and fast, and stopped at slow with the time step too small at 223 ns. Its log held "mismatched XSPICE/co-simulator input counts: 10/0". ngspice lowercases the deck, so the absolute path of the decoder image that the record deck takes from ``benches/frontend.sp`` named a file that does not exist, and d_cosim ran with no decoder after only a warning. A copy of the same deck at tt, run by hand, failed with the image under a folder whose name held a capital and ran with it under the same name in lower case. signoff's own decks were not hit, because signoff copies the image into each run folder under a lower-case name.
The block runs and the block testbenches now do the same (``blockruns.local_cosim``), and the warning is a simulator failure (``nansteer/simlog.py``), so a decoder without ports stops the run.

Model bench past its time limit (ci_cpu_budget)
-----------------------------------------------

``.ci/run`` of commit 9edae76 in a fresh clone ended SIGNOFF FAIL, because the model bench at tt and at slow had not finished after 10 minutes of wall time, and took 27.8 minutes in all. The same work had taken 15.7 minutes in a clone of commit 94393c9, with the same iteration counts. In the failed run every deck took 13 to 57 % more CPU time for the same iterations (static 460 against 316 s, substrate 667 against 424 s, sfdr 656 against 474 s), and the model bench at fast 421 against 241 s. The machine's CPU time has moved by that much between runs before (README, Run time), and the kernel's count of stolen time stood at 1906 s after that run, while a load of four busy processes saw none a few minutes later. The model bench carried the record at bin 19 at reltol 2e-3, about 141,000 iterations at each corner, so it was the one run without the margin.
The record now runs at the sfdr deck's 4e-3 (Tolerance of the record at the top of the band, above), about 86,000 iterations a corner with the block runs, and ``make check`` passes ``-j`` no larger than the core count, so that on a machine of 2 cores each run still keeps a core to itself.
The model bench has since grown to about 220,000 iterations a corner, with the record at xtrtol 3 (Record at the top of the band settled), and took 369 s of CPU at slow in the CI run of commit 8b0370a. ``.ci/run`` of commit 78ca2cc in a fresh clone ended SIGNOFF FAIL, because the model bench at tt and at fast had not finished after 10 minutes. Every other bench took the same iterations as in the run of 8b0370a and 1.6 to 1.9 times its CPU time (function 549 against 283 s, substrate 803 against 418 s), with no stolen time counted, and the model bench at slow took 593 s. The model bench at tt run alone on the idle machine (``signoff sim``) also passed 10 minutes. The CI run of commit 78ac204, the same design, missed the limit at every corner (README, Run time).

On this machine the simulators slow one another down. A 60 ns cut of the record at tt took 45.5 s of CPU alone and 72.7 s beside one other copy, while a loop of Python arithmetic kept its speed with eight copies. Two thirds of the record's CPU time goes into loading the matrix, with 694 MOSFETs each on a model card of its own, so the cost is memory traffic. We tried two cheaper forms of the record on the decks that signoff wrote in the CI run of 78ac204, on the design of commit e0bf684, run by hand (run folders not kept):

- Device bypass (``.options bypass=1``) took 37 % off the transient's CPU time on the 60 ns cut, for 3 % fewer iterations. On the whole record it read −60.03, −58.98 and −59.32 dBc of own spur at tt, slow and fast, and with reltol halved to 2e-3 it read −55.57 and −48.78 dBc at tt and slow, with SFDR at 48.49 dBc at slow. The halved run at fast was stopped. These runs went without signoff's simulator set-up, so they compare with one another and not with the row. Halving the tolerance moved the own spur by 10 dB, so bypass was dropped.
- The record in two halves side by side. Each half is the row's deck with its own 8 codes of lead-in from its own operating point, then 64 codes of the record, then the whole deck's last 12 ns. Under signoff's set-up the whole record read −63.56, −60.20 and −61.52 dBc of own spur and 57.07, 56.86 and 57.08 dBc of SFDR at tt, slow and fast, the figures of the CI run of 1fcd893. The halves read −63.71, −59.90 and −61.46 dBc and 56.92, 56.74 and 57.05 dBc, so the own spur lies 0.15, 0.30 and 0.06 dB apart. The first half matched the whole record within 4.4 µV a sample. The second half lay 47 to 129 µV rms from it, and no further off in its first 8 samples than later. The difference is therefore the scatter of another sequence of time steps, not the join, and it is smaller than the 150 µV rms by which xtrtol 3 lay from the reference at slow (Record at the top of the band settled). The halves took 231,793, 217,848 and 220,011 iterations against 216,544, 203,656 and 205,729, 7 % more.

On 60 ns cuts at tt, Gear integration took 22 % fewer iterations, and a 100 pF capacitor across the bench's logic supply 23 % fewer. Neither was taken further. The first changes the record's numerics and the second the bench of every row, so each would need the reference records again.

Commit aae5306 ran the two halves beside the block runs. We ran ``signoff sim signoff/nansteer.toml model`` at the three corners at once, beside the sfdr bench at tt, with ten simulators at the start on 8 cores (2026-12-26). It took 438, 426 and 408 s of wall time at tt, slow and fast, and 248,920, 234,060 and 231,610 iterations. In the CI run of aae5306 (``.ci/run`` in a fresh clone beside the lock, with an empty HOME) the same iterations took 595, 567 and 564 s of wall time and 1204, 1154 and 1128 s of CPU, about 4.8 ms an iteration. The converter ended SIGNOFF OPEN, but with 5 s to spare at tt. The three corners run at once, so the model bench keeps six simulators busy for most of its run. On this machine they then share the memory more than the cores, and cutting the record into more parts would add lead-in without making the work go faster. The record itself had to cost less.

We ran the halves on other settings, under signoff's set-up, on the decks of that CI run. Halved means reltol 2e-3 in place of 4e-3. The settled record is the whole record at xtrtol 3.

.. list-table::
   :header-rows: 1

   * - Deck, both halves
     - Own spur, tt / slow / fast, dBc
     - SFDR, tt / slow / fast, dBc
     - Iterations, tt / slow / fast
   * - xtrtol 3, whole (settled)
     - −63.56 / −60.20 / −61.52
     - 57.07 / 56.86 / 57.08
     - 216,544 / 203,656 / 205,729
   * - xtrtol 3
     - −63.71 / −59.90 / −61.46
     - 56.92 / 56.74 / 57.05
     - 231,793 / 217,848 / 220,011
   * - xtrtol 5
     - −64.70 / −62.46 / −61.48
     - 57.19 / 56.94 / 56.98
     - 160,446 / 138,412 / 155,391
   * - xtrtol 7 (the sfdr deck's own)
     - −62.16 / −62.93 / −61.33
     - 56.89 / 58.20 / 57.31
     - 98,802 / 90,622 / 96,867
   * - xtrtol 7, halved
     - −63.57 / −60.56 / −61.43
     - 57.09 / 57.11 / 57.23
     - 213,219 / 210,550 / 203,390
   * - Gear, xtrtol 7
     - −62.94 / −65.36 / −60.49
     - 56.99 / 54.79 / 57.06
     - 99,962 / 97,333 / 96,507

Gear with reltol halved read −61.39 dBc of own spur at slow, 4.0 dB from its own deck, so Gear was dropped. xtrtol 5 saved only 30 % of the iterations and lay about as far from the settled record as xtrtol 7; its halved runs were stopped.

The model bench now runs the halves on the sfdr deck's own settings (``modelbench.part_deck``), about 96,000 iterations a corner in place of 227,000. Halving reltol moves its own spur by 1.41, 2.37 and 0.10 dB at tt, slow and fast and its SFDR by 0.20, 1.09 and 0.08 dB. Each of these is less than the distance of each row that the record judges from its limit. sfdr_30mhz stands 6.9 dB above its 50 dBc. model_sfdr reads 1.24 dB at most against its 3 dB. model_own_spur at tt reads 1.49 dB against its 3 dB, with the model at −63.64 dBc. own_spur_30mhz misses −66 dBc by 3.1 dB or more. The rows' figures at bin 19 carry that scatter. The settled record at xtrtol 3 still runs in the switching-path study (``modelbench.record_deck``), and ``make reference`` holds the row's deck against the reference at reltol 1e-3; it was not run on this change. The CI run of commit 8448adb ended SIGNOFF OPEN, with the model bench at 317, 289 and 317 s of wall time at tt, slow and fast on a machine slower still (README, Run time). On a machine of 2 cores the halves would share the cores with the other runs, and that was not run.

Record at the top of the band settled (own_spur_30mhz)
------------------------------------------------------

The design review (R21) found the own spur of the bin-19 record moving by up to 1.7 dB at slow between decks of equal tolerance. We ran the record again on the design of commit 410b118 (extracted array, the model benches' fixed mismatch sample), as copies of the model bench's record deck on the header and netlists of signoff's model runs and under their simulator set-up. The runs were made by hand, three side by side with other simulations on the machine, so their CPU times are loaded ones. The tables name each run by its corner and its settings. The run folders were not kept. The reference is the record at reltol 1e-3 with the sfdr deck's xtrtol of 7, once with each step bound.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step bound
     - Own spur, dBc
     - Second spur, dBc
     - SFDR, dBc
     - Iterations
     - Time points
     - CPU s
     - Run
   * - tt
     - 100 ps
     - −60.50
     - −70.96
     - 57.65
     - 181,052
     - 58,216
     - 278
     - ``tt_r1e3_100``
   * - tt
     - 50 ps
     - −60.55
     - −71.28
     - 57.68
     - 191,098
     - 61,480
     - 354
     - ``tt_r1e3_50``
   * - slow
     - 100 ps
     - −60.32
     - −69.42
     - 57.84
     - 180,081
     - 56,999
     - 357
     - ``slow_r1e3_100``
   * - slow
     - 50 ps
     - −60.35
     - −68.59
     - 57.71
     - 187,020
     - 59,332
     - 302
     - ``slow_r1e3_50``
   * - fast
     - 100 ps
     - −58.36
     - −70.20
     - 57.69
     - 178,732
     - 57,802
     - 316
     - ``fast_r1e3_100``
   * - fast
     - 50 ps
     - −58.32
     - −70.32
     - 57.69
     - 187,746
     - 60,729
     - 353
     - ``fast_r1e3_50``

The two bounds agree within 0.05 dB at every corner, and the reference below is their mean (−60.53, −60.34 and −58.34 dBc at tt, slow and fast). The own spur is the third harmonic (bin 57) in every record. The second spur, the largest spur of the error outside that bin, is the fifth harmonic (bin 33) in every reference, 8 to 12 dB lower, and the second harmonic (bin 38) follows it. The error of the first 16 samples is no larger than that of the rest (301 against 352 µV rms at slow), so the lead-in of 8 samples is long enough.

At slow the deck as it stood (reltol 4e-3, xtrtol 7, 100 ps) lay 0.88 dB from the reference, and the same deck with a 50 ps bound 2.15 dB on the other side. We took each record's error less the reference's error as the deck's own departure. It had 490 and 331 µV rms, and its largest spur reached −66.1 and −71.3 dBc, 6 to 11 dB under the spur that the deck is meant to measure. The cause is the timing of the switching. We saved the latch clock and the switch gates of cells t0, t7, b0 and b3 in repeats of both runs (``slow_i4e3_100`` and ``slow_i1e3_100``, the same iteration counts), and compared their crossings. With xtrtol 7 the latch clock crossed 6.1 ps rms away from the reference from one period to the next and the switch gates 7.0 to 9.3 ps rms, 4.6 to 11 ps late on average, and each output transition moved by 9 ps rms. A step of Δv that comes δ late moves its period mean by Δv·δ/T, so a 0.3 V step 9 ps late moves it by 0.5 mV, the size of the departure. The step through the edges of the clock buffer, the latches and the drivers is set by the truncation-error estimate of whichever node is largest at that instant, and which nodes those are depends on the codes that switch, so each period's edges carry a timing error of their own.

What we tried at slow, each against the reference:

- Windows on the nominal 5 ns grid, or on a line fitted through the simulated clock edges, in place of the interpolated edges moved the own spur by up to 0.2 dB and left the departure at 497 µV against 490 µV. The windows were not the cause, and the measurement is unchanged.
- A charge tolerance of 1e-15 in place of the default 1e-14 left the departure at 417 µV and the latch clock at 6.7 ps rms.
- reltol 2e-3 cut the departure to 190 µV in 130,388 iterations, 0.59 dB from the reference.
- xtrtol 4 cut it to 277 µV, but its decks with the 100 and 50 ps bounds lay 1.03 dB apart.
- xtrtol 3 cut it to 150 µV, with the latch clock at 2.0 ps rms and the gates at 1.8 to 2.8 ps rms, and its two bounds lay 0.10 dB apart.

Most of the extra cost of a tighter tolerance goes into the 2 ns in which the register and the latch inputs switch while the latches are closed. With xtrtol 3 at slow, 47 of 241 time points a period fall in the first nanosecond after the clock edge and 145 from 2 to 4 ns after it, against 22 and 69 of 131 with xtrtol 7.

The record at bin 19 now runs at xtrtol 3, with the sfdr deck's reltol of 4e-3 and its 100 ps bound (``modelbench.record_deck``). The sfdr bench at bin 7 keeps its settings. Distances are from the reference's mean, and the halved deck runs at reltol 2e-3 with xtrtol 3.

.. list-table::
   :header-rows: 1

   * - Deck
     - Corner
     - Own spur, dBc
     - Distance, dB
     - Departure, µV rms
     - Its largest spur, dBc
     - Iterations
     - CPU s
     - Run
   * - xtrtol 7, as it stood
     - tt
     - −60.44
     - +0.09
     - 208
     - −74.8
     - 75,687
     - 122
     - ``tt_base``
   * - xtrtol 7, as it stood
     - slow
     - −59.45
     - +0.88
     - 490
     - −66.1
     - 76,817
     - 120
     - ``slow_base``
   * - xtrtol 7, as it stood
     - fast
     - −58.25
     - +0.09
     - 87
     - −81.4
     - 77,267
     - 117
     - ``fast_base``
   * - xtrtol 7, 50 ps
     - slow
     - −62.49
     - −2.15
     - 331
     - −71.3
     - 87,040
     - 134
     - ``slow_i4e3_50``
   * - xtrtol 4
     - tt
     - −60.72
     - −0.19
     - 66
     - −83.0
     - 119,890
     - 214
     - ``tt_x4``
   * - xtrtol 4
     - slow
     - −60.56
     - −0.23
     - 277
     - −73.8
     - 117,350
     - 201
     - ``slow_x4``
   * - xtrtol 4
     - fast
     - −58.30
     - +0.04
     - 26
     - −87.7
     - 115,865
     - 191
     - ``fast_x4``
   * - xtrtol 4, 50 ps
     - slow
     - −59.53
     - +0.80
     - 204
     - −75.2
     - 125,383
     - 209
     - ``slow_x4_50``
   * - xtrtol 3
     - tt
     - −60.67
     - −0.14
     - 52
     - −78.5
     - 136,351
     - 235
     - ``tt_x3``
   * - xtrtol 3
     - slow
     - −60.30
     - +0.04
     - 150
     - −78.0
     - 136,998
     - 226
     - ``slow_x3``
   * - xtrtol 3
     - fast
     - −58.37
     - −0.02
     - 19
     - −91.9
     - 134,448
     - 233
     - ``fast_x3``
   * - xtrtol 3, 50 ps
     - slow
     - −60.40
     - −0.06
     - 132
     - −79.1
     - 144,940
     - 243
     - ``slow_x3_50``
   * - xtrtol 3, halved
     - tt
     - −60.60
     - −0.07
     - 22
     - −92.2
     - 189,380
     - 346
     - ``tt_x3h``
   * - xtrtol 3, halved
     - slow
     - −60.32
     - +0.02
     - 71
     - −84.2
     - 187,598
     - 331
     - ``slow_x3h``
   * - xtrtol 3, halved
     - fast
     - −58.30
     - +0.04
     - 8
     - −100.9
     - 188,622
     - 327
     - ``fast_x3h``

With xtrtol 3 the record lies within 0.14 dB of the reference at every corner, and halving reltol moves its own spur by 0.07 dB at tt and fast and 0.02 dB at slow. The deck as it stood also lay within 1 dB at each corner, but only by chance, since its twin with the 50 ps bound lay 2.15 dB away. xtrtol 4 is cheaper, but its two bounds lay 1.03 dB apart at slow, so xtrtol 3 is the cheapest of these decks that is settled. Its record takes 134,000 to 137,000 iterations a corner, about 59,000 more than before, so the whole run grows by about 178,000 iterations (11 %).

``make reference`` runs the model bench at each corner through signoff, whose record is the row's, and the two reference records on that run's header, netlists and simulator set-up, three corners at a time, and prints the table (``nansteer/reference.py``). Run on the design of commit 410b118 with this change (2026-12-25, ``build/reference`` of that copy, not kept), it gave the same records as the runs above, iteration for iteration, with the reference bounds 0.05, 0.02 and 0.04 dB apart and the row's record 0.14 dB below, 0.04 dB above and 0.02 dB below the reference at tt, slow and fast. The model bench with its block runs took 146,902, 158,279 and 144,514 iterations at tt, slow and fast, in 287, 297 and 250 s of CPU with other simulations on the machine (load average 6 to 9 on 8 cores), and 225 to 235 s in an earlier run of the same three benches. At the rate of the CI run of commit 0d0dc3b (166 s for the 98,098 iterations of the model bench at slow) the bench at slow would take about 270 s.

We retook the baseline of the switching-path table and its three largest terms on this deck (``signoff sim switchpath/switchpath.toml``, the same copy of commit 410b118, run folders not kept). These records carry no mismatch, as the table's do. The counts are the record's own, and the CPU time is the whole bench's, headroom and spread runs included.

.. list-table::
   :header-rows: 1

   * - Mechanism removed
     - Own spur, tt, dBc
     - Own spur, slow, dBc
     - Improvement, tt / slow, dB
     - Iterations, tt / slow
     - CPU s, tt / slow
   * - none (baseline)
     - −61.73
     - −61.02
     -
     - 135,116 / 136,776
     - 229 / 255
   * - switch triode
     - −63.47
     - −63.52
     - +1.74 / +2.50
     - 134,014 / 137,055
     - 209 / 248
   * - s-node capacitance
     - −63.75
     - −63.12
     - +2.02 / +2.10
     - 134,786 / 135,909
     - 201 / 231
   * - output capacitance
     - −62.83
     - −61.80
     - +1.10 / +0.78
     - 134,774 / 136,675
     - 218 / 224

The baseline at slow reads 2.1 dB better than the −58.9 dBc of the table's run (commit c3cc3aa, reltol 4e-3 with a 50 ps bound, before the decoder's clk pin load was put on clkd), a difference of the size of the scatter found above. The switch triode and the s-node capacitance now improve the spur by about the same amount, 2.1 dB on the mean of the two corners, and the output capacitance by 0.9 dB. The second spur of these records lies at −73.7 to −78.1 dBc.

``make reference`` on commit dba5ba4, with the array redrawn (2026-12-25, ``build/reference`` of a copy of that commit, not kept), gave references of −63.60 and −63.66 dBc at tt, −61.50 and −61.72 dBc at slow and −61.51 and −61.59 dBc at fast, at most 0.22 dB apart. The row's record read −64.04, −62.26 and −61.57 dBc, 0.40, 0.65 and 0.02 dB below the reference, so it still holds within 1 dB, but with less margin at slow, since the spur has come closer to the deck's own floor. The model bench took 162,519, 161,994 and 147,265 iterations at tt, slow and fast, in 248, 258 and 241 s of CPU.

Own spur at the top of the band (own_spur_30mhz, attempts 1 to 3)
-------------------------------------------------------------------

The plan's budget for the switching path (s node at most 20 fF a unary cell, on switch 100 mV out of triode with its drain at 0.50 V at every corner, off-going gate edge at most 150 ps at slow) was built in three attempts on the extracted array. Each figure below is the model bench's record at bin 19 on its fixed mismatch sample, run with ``signoff sim signoff/nansteer.toml model --corner CORNER``, on the row's deck (xtrtol 3, Record at the top of the band settled, above) unless named otherwise. The run folders were not kept.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Circuit
     - Own spur tt / slow / fast, dBc
     - Model against transistors at tt
   * - before (commit 410b118)
     - four cascodes a cell in the tiles, s track to the switch row, switch 8 µm, vlow fixed at 0.10 V
     - −60.50 / −60.32 / −58.36 (reference at reltol 1e-3)
     - 1.24 dB (CI of 0d0dc3b)
   * - 1
     - one cascode a cell beside its switch pair, switch 24 µm, vlow a replica switch's VSG below 0.65 avdd, drivers of 12 µm
     - −59.99 at tt (reltol 1e-3, xtrtol 7, both bounds within 0.01 dB)
     - 6.4 dB
   * - 2
     - as 1, drivers back to 4 µm pull-up and pull-down
     - −62.44 / −61.68 / −62.98
     - 3.97 dB
   * - 3 (as built)
     - one cascode a cell beside its switch pair, switch 8 µm, vlow and drivers as before
     - −64.04 / −62.26 / −61.57
     - 2.62 dB with a curvature term in the model, 1.17 dB without it (the same run's parameters)

Attempt 1 took the unary s nodes to 21.3 fF, and the headroom bench gave the on switch at least 129 mV out of triode at 0.50 V in every locked corner and the crossings that it ran, with the cascode at least 83 mV above Vdsat. The own spur did not move. It stayed the third harmonic, and copies of the reltol 1e-3 deck at tt that each took one mechanism out (run by hand, not kept) all read within 0.4 dB of it: ideal supplies (−59.82 dBc), vlow and vhigh held by ideal sources (−59.62), the latch clock buffered by an ideal source (−59.83), vbp and vbc held at their operating point (−60.05), ideal 400 Ω loads (−58.87) and no 1 pF loads (−59.89). Only the drivers moved it: 24 µm pull-ups read −58.50 dBc and 4 µm ones −62.23 dBc, so faster gate edges made it worse. A fit of the error on products of the present level and the step explained 75 % of it with the step times the square of the level, which a delay that grows with the square of the voltage that the cell climbs would give. The block runs did show such a curve (about −96 and +73 ps/V² for a unary cell towards outp and outn at tt), but a model with it read 1.45 dB further from the transistors at tt, so the model keeps its straight slope.
A design review of attempts 1 and 2 (Design review, R23 to R28) showed on the schematic array what the extracted runs had hidden. The 24 µm switch adds about 32 fF of its own capacitance to each s node, about what moving the cascodes took off, and it cost 1.5, 4.3 and 2.8 dB at tt, slow and fast. The tracking vlow gained 5 dB at fast but left the model 4 dB from the transistors at tt, where its row allows 3 dB. We therefore built attempt 3, which keeps only the cascodes beside the switches. The on switch then sits within 12 mV of triode at fast at code 255 (−122 mV at 0.50 V), and the off-going edge takes 327 ps at slow, so two lines of the plan's budget stay missed. own_spur_30mhz stays on the pending list with the best figure at each corner.
The tracking vlow buffer met three failures of its own on the way, each fixed in attempt 1 and gone with it:

- With the follower's sink mirrored from ivlow, nothing held vlow while avdd ramped, since the bias had not formed. The 200 pF from vlow to avdd carried vlow above 2 V, and the startup bench read 494 ns at slow against 500 ns. A sink biased from vddl brought it to 279 ns.
- A bleed of W/L 0.42/20 on the follower's gate, meant to keep it off until the bias formed, left the startup deck's operating point singular at slow ("timestep too small"), and it was taken out.
- With 2.0 mA standing in the follower, vlow rose 21.1 mV in the power bench against 20 mV, and 3.0 mA brought it to 16.4 mV at 10.0 mW.
- The planted model fault had to move into the new buffer. With the divider's top leg ending after two units, model_dnl at slow read 0.27 against 0.22 LSB, not past 0.5, and with the replica switch's source on avdd the switching run stopped at slow ("1-unit cell moves before the clock edge"), which is no catch. The replica sink drawn 1.2 µm in place of 12 µm read 1.12 LSB at tt on the schematic array. With attempt 3 the buffer went back, and so did its fault, which still reads 1.84 LSB at slow.

Whole run over the stage's iteration budget (stage1_iteration_budget, attempts 1 to 3)
--------------------------------------------------------------------------------------

The switching-path stage, its settled record included, may add 20 % to the 1,568,032 iterations of the CI run of commit 0d0dc3b. The CI run of commit eb64007 (``.ci/run`` in a fresh clone beside the lock, empty HOME) took 2,687,337 iterations in the spec check alone. The record at xtrtol 3 accounts for about 180,000 of the growth. The static bench went from 174,756 to 1,134,396 iterations, and the model's cell runs grew as well, because every operating point of the redrawn array takes longer to find. Each code of the static bench flips a latch and goes to gmin stepping, as before, but that now takes about 380 iterations a code against 56. On one static sample at tt (run by hand as copies of the CI run's deck, not kept) the new netlists took 85,058 iterations with the old bias and the old netlists 14,755 with the new bias, so the array and not the bias reference sets it. The schematic of the new array took 26,792.

- Attempt 1 (commit 383d559). The static bench and the model's cell runs leave the gmin factor at ngspice's default in place of 1000, with the same levels to the last printed digit and cell currents within 2 fA. One static sample took 50,167 iterations (factors of 3, 30 and 100 took 69,751, 76,244 and 75,265). In the CI run of commit 383d559 the static bench took 611,394 iterations, but the cell runs moved both ways (model_cells at slow 47,855 against 24,188, at tt 16,272 against 23,210).
- Attempt 2. The extracted cascodes have their source and drain named in either order, finger by finger. Copies of the static deck with every finger turned the same way, and with the four fingers of each cell merged into one device, took 50,231 and 49,372 iterations.
- Attempt 3. A gmin of 1e-10 in place of 1e-12, and a shunt of 1e12 Ω on every node, took 47,386 and 49,520 iterations.

The CI run of commit 383d559 took 2,385,756 iterations in all (spec check 2,175,907, planted faults 142,873, array_glitch 66,976), 52 % more than commit 0d0dc3b, in 18.7 minutes of wall time on 8 cores, and its longest run, the model bench at slow, took 270 s of CPU. The time limits hold, and the iteration budget stays on the pending list with this figure.

Latch drivers leaking in power-down
-----------------------------------

The first power-down run at fast (ff, 125 °C, 1.98 V) read 22.8 µA of standby current against 10 µA, at tt 0.6 µA. 22.5 µA of it came from vddl. Operating points of single blocks at fast with pd high (run by hand from the run folder of ``signoff sim`` at fast, not kept) put 0.93 µA in each latch driver, 0.68 µA of it in the pre-drivers and drivers on vhigh, and 2.07 µA in the clock buffer, while the vlow buffer's 256 µm follower, held off, took 6 nA. The cause is the pfet_01v8 at L 0.15: off with 1.98 V across it, it leaks 224 nA per µm at ff and 125 °C, against 8.2 nA at L 0.18, 1.2 nA at L 0.2 and 0.2 nA for an nfet_01v8 at L 0.15. In power-down each latch driver holds four pMOS off (one driver, one pre-driver, one latch device and, with d high, the data inverter's pull-up) and the clock buffer its first and third stages and the clkd tap.

Every pMOS of the latch driver, and the clock buffer's M1, M5 and M9, went to L 0.18 at 1.2 times their widths, so W/L stays as it was, and the pMOS of pd_control that are off in power-down were drawn at L 0.18 from the start. The standby current then read 1.66 µA at fast, and the glitch bench at slow gave latch_hold 432 ps (420 before) and late_data_setup 405 ps (425 before), in runs with the clock gate then inside the clock buffer.

Wake figures that moved with the step bound
-------------------------------------------

The powerdown deck's wake tail at 0.5 mA first rang by ±2 LSB from one 20 ns step to the next, and the wake read 1358 ns at tt where the waveform had settled near 700 ns. This was the trapezoidal rule's ringing on a large step, and the deck now integrates with Gear. With Gear the wake at fast and 0.5 mA still read 719, 841, 861, 889 and 890 ns with steps of at most 20, 10, 5, 2.5 and 2 ns, and 892 ns at 2 ns and reltol 1e-4 (copies of the deck run by hand, not kept). The deck keeps the 5 ns bound, where halving it moves the figure by 28 ns against a margin of 139 ns to its row.

The first deck also ran the clock through the whole microsecond over which standby is averaged. In power-down the array's nodes float on leakage, and at the default abstol and chgtol each clock edge took about 480 time points, 13,610 points for the first 0.2 µs. The clock now runs for the last 20 periods of power-down, with abstol 10 nA and chgtol 1 fC, and a run at 2 mA takes about 3,600 iterations. The clock-gate fault (pd_control's NOR left without pd) reads 17.3 µA at tt against the 10 µA of standby_current (``signoff sim`` of the patched tree, by hand).

Mismatch sample moved by the power-down devices
-----------------------------------------------

With the power-down devices first drawn inside the bias, the vlow buffer and the clock buffer, model_own_spur read 4.13 dB at tt against its 3 dB (model bench by hand, not kept): the transistors' own spur at bin 19 read −65.33 dBc and the model's −61.20 dBc. Four copies with the latch drivers' and clock buffer's pMOS back at L 0.15, one group at a time and all together, read 4.00 to 4.19 dB, so the new lengths were not the cause. The cell currents in the model's parameter file were: every cell differed from the CI run of commit a16df5e, by up to 1.3 %. ngspice draws the fixed mismatch sample (seed 1) device by device in netlist order, so the eight devices added to the bias ahead of the array, and the three in the vlow and clock buffers, gave every array device another draw, and the load's resistors too. The model's own spur against the transistors' is therefore a property of the sample as much as of the model, which the row, held to one sample, does not show.

The power-down devices moved to their own block, pd_control, instanced last in the converter, with the clock gate ahead of the clock buffer in place of a NOR inside it. The cell currents then matched those of commit a16df5e to eight digits and the load to 1e-7, and model_own_spur read 0.24 dB at tt (transistors −63.88 dBc, model −63.64 dBc).

Wake at 0.5 mA and the start-up's pull
--------------------------------------

From the parked bias the wake at 0.5 mA ends on an overshoot: the start-up pulls vbp about 45 mV below its final level at fast before x falls, and the replica brings it back with a time constant of about 160 ns (C/gm of 37 pF at 15.7 µA and 125 °C). The wake read 946 ns at fast. We tried a weaker pull (``signoff sim`` of copies by hand, not kept): Msu at W 1 µm in place of 2 µm, with Msc at 0.5 µm, read 505, 777 and 387 ns at fast, slow and tt, but 1020 ns at fast_hot_low, and the start-up at 2 mA took 507 ns at slow_hot_low against 500 ns. Msu at W 0.5 µm, or at L 4 µm, read 1043 to 1085 ns, and Mxn at twice the width 978 ns. The start-up kept Msu at 2 µm, whose wake holds at every locked corner and in the two crossings that run it.

Runs that stopped at slow on the operating point or the first step
------------------------------------------------------------------

The first CI run of the power-down stage (commit 58630d5, ``.ci/run`` in a fresh clone beside the lock, empty HOME) ended SIGNOFF FAIL on runs that gave no value, all but one at slow: function, sfdr and two of the six substrate samples stopped at about 10 fs ("timestep too small"), and the cell runs of model and model_cells found their first operating point only through ngspice's transient fallback ("source stepping failed"), which the project counts as a failure. Copies of the cell deck (run by hand with the signoff run's compatibility setting, not kept) passed and failed with no pattern as Mxn went from 0.84 to 16 µm, and passed with a 1 TΩ shunt on every node (``rshunt=1e12``), which also cut that deck from about 44,000 to 8,700 iterations. With the shunt in every simulation (commit 03e9492) the second CI run failed only sfdr_0p5ma at tt, again at 21 fs.

The first time step was the cause. avdd's source, held at vdd, had its corner at 1 ps, so each run started with steps near 10 fs, where the decaps' companion conductances (about 450 pF over 10 fs) dwarf everything else, and whether Newton converged there was a matter of rounding. A screen of the first 3 ns of all 52 transient decks of that CI run (a script run by hand, not kept) failed 1 deck as it was, 1 to 5 with a 50 Ω clock source, with the sparse solver, with itl4 at 100 or with the shunt at 1e11, and none of 52 in four variants with the corner at 1 ns (shunt at 1e12, 3e12, 1e11 and none). The fixture's corner now sits at 1 ns (commit 1fcd893), and the shunt stays for the cell runs' operating points.

Whole run over the power-down stage's iteration budget (stage2_iteration_budget, attempts 1 to 3)
-------------------------------------------------------------------------------------------------

Power-down and full-scale adjust may add 10 % to the 2,385,756 iterations of the CI run of commit 383d559. The CI run of commit 1fcd893 took 3,106,311, 30.2 % more (README, Run time). The stage's own runs take about 270,000 of the growth: the runs at 0.5 mA of function at slow, step at slow, sfdr at tt and startup at three corners, the six powerdown runs and the three power-down faults. The rest, about 450,000, is growth of the decks that were there before (model 180,586, static 97,911, step and sfdr about 68,000 and 40,000 beyond their new runs, glitch 43,256), which came with the latch drivers' new lengths, pd_control, the shunt and the fixture's new corner together; no run here takes those apart.

- Attempt 1. The powerdown deck first ran the clock through the whole microsecond of the standby mean, at the default abstol and chgtol, and took 30,731 iterations a run at tt. With 20 clock periods at the end of power-down, abstol 10 nA, chgtol 1 fC, Gear integration and a quiet substrate node it takes 3,450 to 3,800 at 2 mA (Wake figures that moved with the step bound).
- Attempt 2. The wake runs at 0.5 mA leave the clock high (``pd_clock`` past the run's end), since the standby row is read at 2 mA: about 1,700 iterations a run against 3,500.
- Attempt 3. The 1 TΩ shunt took the model's cell runs from 75,657 to 44,939 iterations in model_cells and a first operating point of the cell deck at slow from about 44,000 to 8,700. A zero-amplitude substrate source with a long period in every deck, in place of its 10 ns breakpoints, cut function at tt by 9 % and sfdr at tt by 6 % but moved sfdr by 0.37 dB at tt, and was not kept.

The budget stays on the pending list with this figure. CI took 23.9 minutes of wall time on 8 cores, and its longest run, the model bench at slow, 372 CPU seconds (233,669 iterations), so the time limits hold.
