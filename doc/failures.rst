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
