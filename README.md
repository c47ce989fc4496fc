# Nansteer

Nansteer is an 8-bit, 200 MS/s current-steering transmit DAC in SKY130 for a powerline and field-bus modem chip. It delivers 2 mA of differential full scale into on-chip 200 Ω loads. The DSP beside it bounces ground and substrate by tens of millivolts, so the signal path never touches the substrate. Only pMOS carry signal current, in n-wells on the clean `avdd`. Every nMOS sits in deep n-well with its p-well tied to its own source, the latches and drivers run on their own supply (`vddl`, `vssl`), the bias nMOS on `vssb`, and the two output branches are placed side by side.

The converter is built at transistor level. Every block is a schematic, the current-cell array is also drawn in Magic and extracted, and the decoder is SystemVerilog run in the loop through ngspice's d_cosim. The decoder also goes through the kit's stock OpenROAD flow. A real-number SystemVerilog model, fed by block runs at each corner, carries the records that are too long for the transistors. The datasheet is `doc/datasheet.rst`.

## Block diagram

```
 d[7:0] ─► decoder (SV, d_cosim) ─► t[14:0], b[3:0] ─► latch_driver x19 ─► array: 19 cells ─► outp ─┬─ load ─ agnd
            register on falling clkd  (kit buffers)     latch on vddl,      source, cascode,   outn ─┘
 clk ─► clock_buffer ─► latch clocks ───────────────────┘ driver on vhigh,  switch pair (drawn)
                    └─► clkd (register clock)             vlow     ▲
 iref ◄─ bias (avdd, vssb) ─► vbp, vbc, ivlow ─► vlow_buffer ─► vlow, vhigh
 pd ─► pd_control: parks vbp and vbc at avdd, holds the start-up and ivlow off, clk_g = clk or pd ─► clock_buffer
        (decoder: reset held by pd)
```

The array holds 15 unary cells of 16 units and binary cells of 1, 2, 4 and 8 units, with I_LSB = 7.843 µA. The bias mirrors iref (62.75 µA, eight units) into vbp through a replica made of two of the array's quarter sources and two fingers of its cascode, so the mirror ratio is a device count, and sets a cascode bias vbc. A start-up circuit pulls vbp and vbc down until the vbc branch conducts. vlow_buffer is an nMOS follower in deep n-well that holds the low level of the switch gates near 0.10 V and sinks the charge that the drivers dump into it. The pre-drivers and drivers run between vlow and vhigh, a rail fed from vddl through 10 Ω with 200 pF to vlow, so the gate charge of a step circulates on chip instead of crossing from vddl to agnd through the supply leads. The decoder register runs on the falling edge of clkd, which the clock buffer takes after the latch clock, so the register launches only after the latches have closed.

Power-down and full-scale adjust. pd (vddl logic, active high) goes to pd_control, a block beside the bias. In power-down it parks vbp and vbc at avdd, so every source and cascode is off and the outputs sit at agnd through the loads, holds the start-up's node x at vssb and opens its pull-up, holds the vlow follower's gate at vssl, so its 1.0 mA stops, and holds the clock buffer's input high, so the clock buffer stops with the latches open on the decoder's reset code; the decoder is held in reset by pd. The chip's reference turns iref off with pd. On exit the parks let go one gate delay before the start-up may act, and the bias settles as C/gm of its replica. Full scale follows iref from 0.5 to 2 mA (15.7 to 62.75 µA); the start-up lets go once the vbc branch carries 0.7 to 2.0 µA over corners, under 13 % of the lowest iref. The off pMOS that leak in power-down (latch drivers, clock buffer, pd_control) are at L 0.18, where a pfet_01v8 leaks 8 nA a µm at ff and 125 °C against 224 nA at L 0.15.

The switch gates swing between vlow and vhigh, as the headroom bench reads them at code 255 on the extracted array (final CI run, of commit 8b0370a):

| | tt | slow | fast |
|---|---|---|---|
| low level, vlow | 0.105 V | 0.116 V | 0.097 V |
| high level, vhigh | 1.799 V | 1.619 V | 1.979 V |
| switch sources | 0.98 V | 1.11 V | 0.84 V |

vlow is set by a replica in vlow_buffer, low enough that the on switch leaves the cascode its 50 mV above Vdsat at the slow corner, cold or hot. At fast the on switch then sits 12 mV out of triode at code 255, a line of the switching path's budget that stays missed. A vlow that tracked the switch's VSG cleared it at every corner but did not lower the own spur at 29.7 MHz and took the model 4 dB from the transistors (datasheet, Switching path at 29.7 MHz). The high level stays at vddl less a few millivolts. A follower that lowered it sat only 0.15 V above the switch sources at tt, which is too little to keep the off switch off with margin. The swing is therefore not reduced, and what the low-swing driver of the specification buys here is that its charge stays on chip.

## Layout

The array is drawn by `layout/array.tcl`, a short Magic script on the kit's device generator, and `make` writes `build/layout/array.gds`. The sources are quarter cells, each a pfet_01v8 of W/L 32/2 (four units), in two rows of 33 tiles at a 4.0 µm pitch. Unary cell t<j> takes columns j and 32 − j in both rows, so its quarters are centred on the array, and b3 takes a diagonal pair about the centre. Dummies close each row end. The drains of a cell's sources join on its own metal3 track (a_t<j>) in the channel between the rows, which drops in metal4 to the cell's one cascode, a pfet_01v8_lvt of L 0.5 and 6 µm a unit (four fingers of 24 µm in a unary cell). The 19 cascodes sit in a row at a 4.8 µm pitch directly above their switch pairs, so the common source of each pair (s_t<j>) is a short metal1 strap. In the extracted array it carries 17.7 fF in every unary cell, within 0.1 % from cell to cell, against 47.6 to 71.4 fF when the cascodes sat in the tiles. The long tracks now load the a nodes (60 to 80 fF a unary cell), whose swing the cascode divides by its gain. The 38 switches (pfet_01v8_lvt 8/0.35) sit in one row at a 2.4 µm pitch, the outn branch a shifted copy of the outp branch, and every drain stub crosses both buses. An n-tap band runs between the cascode and switch rows. The array has 175 extracted devices with the dummies, covers 21,797 µm² and sits in one n-well on avdd inside a p-tap ring on vsub. The schematic `xschem/array.sch`, typed out by `xschem/array_gen.py`, holds the same devices and is the LVS reference.

![Layout of the current-cell array](doc/figures/array_layout.png)

## Results

Each figure is the worst at its corner, over the mismatch samples where the row has them (12 for inl and dnl, 6 for substrate), from the CI run of commit 8448adb on 2026-12-26 (`.ci/run` in a fresh clone beside the lock, with an empty HOME). Every row outside the model bench read as in the CI runs of commits 1fcd893 and 8b0370a. The model bench's four rows moved, because its record at bin 19 now runs in halves on the sfdr deck's own settings (Model). The array's configuration ended SIGNOFF PASS, and the converter's SIGNOFF OPEN, with own_spur_30mhz its only miss, which `signoff/pending` holds. signoff compared the lock and found it equal. Every analog figure of the converter comes from the whole circuit with the extracted array and every other block on its schematic, the model rows from the real-number model fed by block runs on the extracted array at the same corner, and the array's own row from the extracted array driven by the schematic blocks. No other block is drawn yet. The rows from full_scale to flow_hold are the specification's, and the rest are the project's own, from the design review's budgets, its reviews, the model and the crossings. sfdr_30mhz and own_spur_30mhz are the whole circuit's 128-point record with a full-scale sine in bin 19 (29.69 MHz), which the model bench runs on its fixed mismatch sample, the same record that model_sfdr and model_own_spur compare with the model. The stretch row model_sfdr_4096 read 59.3 to 69.2 dBc over its 8 samples at tt (at least 56). The rows from standby_current to cascode_headroom_0p5ma, and startup_delay_0p5ma, are those of power-down and full-scale adjust; the rows named _0p5ma run at iref 15.7 µA. The tables were written by `tools/results.py` from that run's folders, and `doc/datasheet.rst` gives every figure with its minimum, typical and maximum.

| Row | Limit | Unit | tt | slow | fast | Bench |
|---|---|---|---|---|---|---|
| full_scale | 1.96 to 2.04 | mA | 2.003 |  |  | function |
| code_error | ≤ 1 | LSB | 0.07388 | 0.08793 | 0.07424 | function |
| inl | ≤ 1 | LSB | 0.3409 |  |  | static |
| dnl | ≤ 0.5 | LSB | 0.223 |  |  | static |
| settling | ≤ 4 | ns | 2.24 | 2.712 | 2.022 | step |
| glitch | ≤ 10 | pV s | 0.5362 | 0.2231 | 0.9138 | glitch |
| sfdr | ≥ 50 | dBc | 57.74 | 58.03 | 58.11 | sfdr |
| substrate | ≤ 0.5 | mV | 0.2184 | 0.2928 | 0.1507 | substrate |
| power | ≤ 12 | mW | 6.547 |  |  | power |
| model_sfdr | ≤ 3 | dB | 0.2014 | 1.236 | 0.119 | model |
| logic_bench | ≤ 0 | count | 0 |  |  | logic |
| logic_reset | ≤ 0 | count | 0 |  |  | logic |
| flow_routing | ≤ 0 | count | 0 |  |  | flow |
| flow_setup | ≥ 0 | ns | 0.369 |  |  | flow |
| flow_hold | ≥ 0 | ns | 0.5265 |  |  | flow |
| model_own_spur | ≤ 3 | dB | 1.487 |  |  | model |
| model_inl | ≤ 1 | LSB | 0.09733 | 0.1053 | 0.09127 | model_cells |
| model_dnl | ≤ 0.5 | LSB | 0.1381 | 0.1493 | 0.1299 | model_cells |
| sfdr_30mhz | ≥ 50 | dBc | 56.89 | 58.2 | 57.31 | model |
| own_spur_30mhz | ≤ -66 | dBc | -62.16 | -62.93 | -61.33 | model |
| latch_hold | ≥ 100 | ps | 329 | 440.7 | 279.1 | glitch |
| late_data_setup | ≥ 100 | ps | 568.4 | 377.5 | 654.3 | glitch |
| late_data_glitch | ≤ 10 | pV s | 0.5363 | 0.2234 | 0.9111 | glitch |
| vddl_droop | ≤ 10 | mV | 4.001 | 2.42 | 6.159 | step |
| vlow_step_droop | ≤ 20 | mV | 4.009 | 3.374 | 4.518 | step |
| vlow_power_droop | ≤ 20 | mV | 12.95 |  |  | power |
| source_headroom | ≥ 50 | mV | 150.4 | 123.5 | 159.8 | headroom |
| cascode_headroom | ≥ 50 | mV | 303.4 | 75.46 | 538.7 | headroom |
| source_headroom_hot | ≥ 50 | mV |  | 74.66 |  | headroom |
| cascode_headroom_hot | ≥ 50 | mV |  | 101.5 |  | headroom |
| standby_current | ≤ 10 | uA | 1.261 | 1.22 | 1.87 | powerdown |
| wake_time | ≤ 1000 | ns | 480.1 | 490.9 | 504.2 | powerdown |
| wake_time_0p5ma | ≤ 1000 | ns | 868.9 | 764.4 | 945.4 | powerdown |
| pd_excursion | ≥ -100 | mV | -1.612 | -0.7349 | -1.666 | powerdown |
| full_scale_0p5ma | 0.49 to 0.51 | mA | 0.5013 |  |  | headroom |
| code_error_0p5ma | ≤ 1 | LSB |  | 0.1235 |  | function |
| settling_0p5ma | ≤ 4 | ns |  | 2.715 |  | step |
| sfdr_0p5ma | ≥ 50 | dBc | 58.12 |  |  | sfdr |
| source_headroom_0p5ma | ≥ 50 | mV | 248.1 | 209.4 | 271.2 | headroom |
| cascode_headroom_0p5ma | ≥ 50 | mV | 641.9 | 381 | 932.8 | headroom |
| startup_current | ≥ 1.9 | mA | 1.986 | 1.938 | 2.014 | startup |
| startup_delay | ≤ 500 | ns | 378.1 | 387.2 | 402.6 | startup |
| startup_delay_0p5ma | ≤ 1000 | ns | 678.7 | 642.2 | 678.1 | startup |

| Row | Limit | Unit | tt | slow | fast | Bench |
|---|---|---|---|---|---|---|
| array_glitch | ≤ 10 | pV s | 0.5289 | 0.2229 | 0.9132 | array_glitch |

source_headroom_hot and cascode_headroom_hot hold the slow corner at 125 °C, the worst case that the crossings found. Full scale reads 2.003 mA at tt, where it read 2.017 mA before the bias reference was made of the array's own quarter sources and cascode fingers. That reference had been one pfet_01v8 of W/L 64/2, and the kit's model gives a W = 32 µm source 0.68 % more current per µm, so the mirror ratio moved with the width effect (Design failures, Full scale set by the width of the bias reference). The design review's budget for Δ(avdd − vbp) under the substrate square, 0.05 mV, is missed on the extracted array (0.056, 0.059 and 0.055 mV at tt, slow and fast in the run of commit 25a1a25), while the substrate row holds. Three attempts are recorded in `doc/failures.rst`, and the budget stays on `signoff/pending` with its best figure.

own_spur_30mhz misses the plan's −66 dBc at every corner. The settled record at xtrtol 3 reads −63.56, −60.20 and −61.52 dBc at tt, slow and fast (CI run of commit 1fcd893, and again by hand on the same design), against −64.04, −62.26 and −61.57 dBc in the CI run of commit 383d559 before power-down and full-scale adjust, and sfdr_30mhz 57.07, 56.86 and 57.08 dBc there, near the 57.44 dBc ceiling of the record's own codes. In this run the model bench's record, in halves on the sfdr deck's own settings, reads −62.16, −62.93 and −61.33 dBc of own spur and 56.89, 58.20 and 57.31 dBc of SFDR. Halving its reltol moved the own spur by up to 2.4 dB (at slow), which is less than the distance of each of the four rows from its limit (Design failures, Model bench past its time limit). The settled record lay within 0.65 dB of a reference at reltol 1e-3 with two step bounds at every corner on commit dba5ba4 (datasheet, At the top of the band); that reference was not run again on this design. The switching path was redesigned in three recorded attempts (Design failures, Own spur at the top of the band), of which the third is built: one cascode a cell beside its switch pair. The row stays on `signoff/pending` with its best figures, and so do the iteration budgets of both stages (Run time).

The spectrum below was drawn by `nansteer.plot` from the sfdr bench's run folder at tt of the CI run of commit 1fcd893 (extracted array, 57.74 dBc).

![Spectrum of the 128-point full-scale record at tt](doc/figures/spectrum_tt.png)

## Block testbenches

`make blocks` runs the block testbenches of latch_driver and clock_buffer and the check of the bench front end (`benches/frontend_check.sp`) at the three locked corners, outside CI. Each prints its figures after a RESULTS mark, and the target fails on a run that breaks or a flag that reads 0. The figures below are from the run of 2026-12-26 on commit 03e9492 (schematic), after the latch driver's pMOS and the clock buffer's M1, M5 and M9 went to L 0.18: the latch_driver hold and logic flags read 1, clkd fell after the latch clock, and the front-end check found 0 errors at every corner. The clock buffer's testbench drives clk straight, without pd_control's clock gate ahead of it.

| Figure | tt | slow | fast |
|---|---|---|---|
| latch_driver: clock to gate crossing, rising data, ps | 218.1 | 291.8 | 181.8 |
| latch_driver: rising less falling data delay, ps | 0.23 | 0.27 | 0.17 |
| latch_driver: gate crossing level, V | 0.118 | 0.103 | 0.158 |
| latch_driver: gate fall and rise, 90 to 10 %, ps | 55.3, 212.4 | 63.8, 344.8 | 55.9, 166.9 |
| clock_buffer: clk to latch clock, ps | 267.6 | 374.3 | 225.4 |
| clock_buffer: latch clock rise and fall, ps | 90.0, 82.4 | 117.3, 93.7 | 83.2, 85.1 |
| clock_buffer: latch clock fall to clkd fall, ps | 183.2 | 247.4 | 148.7 |
| clock_buffer: clk to switch-gate crossing, ps | 500.0 | 696.5 | 415.2 |

## Model

`model/nansteer_model.sv` is a real-number SystemVerilog model of the converter, run in Icarus: the decoder's register, the 19 cells and the two loaded outputs, solved exactly from event to event (`doc/model.rst`). Its parameters come from block runs that each model bench makes at its corner on the extracted array: the cells' currents and output conductances from the whole circuit with its outputs held, and each cell size's delay, ramp and delay slope from a latch driver driving a copy of its source, cascode and switch pair with the extracted capacitance of its nodes. The benches are `model` (the model against the whole circuit's record at bin 19), `model_cells` (the model's INL and DNL) and `model_mc` (8 mismatch samples, 4096-point record at 19.97 MHz). `make budget` and `make sweep` run the error budget and the sweep of tone frequency that the datasheet quotes (`doc/budget.rst`).

The model bench compares the model with the whole circuit on the 128-point record at bin 19 (29.69 MHz), where the switching path sets the spur. It runs the whole circuit's record in two halves side by side on the sfdr deck's own settings, each from its own operating point after 8 codes of lead-in, beside its block runs (Design failures, Model bench past its time limit). On the model's fixed mismatch sample (CI run of commit 383d559), the record's own spur from the model and from the transistors lie 0.01, 0.01 and 1.38 dB apart at tt, slow and fast (−64.03 against −64.04 dBc at tt), and their SFDRs, both near the record's quantisation ceiling of 57.44 dBc, 0.04, 0.14 and 0.21 dB. Over the 8 mismatch samples of model_mc, the model's INL lies within 0.0005 LSB of the static bench's INL on the same seeds. Below bin 19 the model's own spur rises with the tone frequency as the transistors' does: at tt it read −67.8, −65.3 and −64.0 dBc at 10.9, 20.3 and 29.7 MHz against −69.3, −64.1 and −64.0 dBc from the whole circuit (`make sweep`, commit dba5ba4).

## Decoder flow

`flow/run.sh` takes the decoder through the kit's stock OpenROAD flow on sky130hd and times the routed block with OpenSTA at the slow and fast corners, against the converter's clocks with the clock buffer's delays. On the routed layout with its OpenRCX parasitics the block leaves 0.372 ns of setup slack at slow and 0.528 ns of hold slack at fast, with no routing, slew or load violations (flow bench in `make check` on commit 25a1a25, the same slacks in the CI run of commit 0d0dc3b). The flow's settings, its SDC and the rest of its figures are in the note Decoder flow.

## Ports

| Port | Direction | Range | Use |
|---|---|---|---|
| outp, outn | output | 0 to 0.50 V | differential output across the on-chip loads; code 255 puts all current on outp |
| iref | input | 15.7 to 62.75 µA | sunk by the chip's reference, 8 I_LSB, returned to agnd; sets the full scale from 0.5 to 2 mA; off in power-down. Capacitance from iref to vssb or vsub couples the substrate square onto vbp and fails the substrate row |
| clk | input | vddl logic | 200 MHz sample clock; latches are transparent while it is high |
| pd | input | vddl logic | power-down, active high: bias parked, start-up, vlow follower and clock buffer stopped, outputs at agnd |
| clkd | output | vddl logic | decoder register clock, taken after the latch clock |
| t[14:0], b[3:0] | input | vddd logic | thermometer and binary bits from the decoder register |
| avdd | supply | 1.62 to 1.98 V | array, bias pMOS, every signal n-well, load shield well |
| agnd | ground | 0 V | load returns and the avdd decap |
| vddl | supply | 1.62 to 1.98 V | latches, clock buffer, vlow buffer, the drivers through vhigh, and their deep n-wells |
| vssl | ground | 0 V | sources and p-wells of latch, driver and clock nMOS; the vlow sink |
| vssb | ground | 0 V | sources and p-wells of the bias nMOS |
| vsub | substrate | | p-substrate, reached by the well junction diodes and the array's p-tap ring |

The decoder `decoder` has `clk` (from clkd), `rst_n` (asynchronous, active low, resets to midscale), `pd` (holds the register in reset like rst_n), `d[7:0]` (offset binary), `t[14:0]` and `b[3:0]`.

## Use

`make` and the targets below run `tools/setup.sh` first, which makes a virtual environment in `.venv/` inside the clone with `python3 -m venv` and installs numpy, pytest and matplotlib there with its own pip, so a distribution's externally managed python3 is left untouched. The Makefile puts `.venv/bin` first on PATH for its steps and for the benches that signoff starts, and a `signoff sim` typed by hand needs the same (`PATH=$PWD/.venv/bin:$PATH`) for benches with a Python post or command.

- `make` builds the leaf netlists, the array's GDS, the decoder image and the stimuli into `build/`.
- `make sim` runs the whole circuit at tt on a full-scale sine (the sfdr bench), prints its figures and writes the spectrum to `build/spectrum.png`.
- `make check` runs the Python tests, prints the pending list and then the whole `signoff run` of every configuration in `signoff/`: `array.toml` (the drawn array alone, kind analog) and `nansteer.toml` (the whole converter). This is the command that CI runs. `core.limits.toml` is the locked limits file for the core's other drawn blocks. No other block is drawn yet, so no configuration includes it, and signoff only compares it with the lock.
- `make blocks` and `make crossings` run the block testbenches and the crossings of the specification's ranges, outside CI (`doc/crossings.rst`). `make figure` redraws the layout picture.
- `make flow` runs the decoder's flow and its timing at both corners, outside `make all`. CI reaches it through the `flow` bench.
- `make budget` and `make sweep` run the model's error budget over mismatch samples and its own spur and SFDR against tone frequency, with three transistor records at tt, outside CI (`doc/budget.rst`). `make curves` redraws the figures in `doc/figures/` from their run folders.
- `make switchpath` runs the whole circuit's record at 29.7 MHz at tt and slow, once as drawn and once with each mechanism of the switching path taken out of copies of the netlists, three at a time, and prints the ranked table of own spurs with each run's folder, CPU time and iteration counts, outside CI (datasheet, Error budget).
- `make adjust` runs the static bench over its 12 mismatch samples at iref 15.7, 31.4 and 62.75 µA (0.5, 1 and 2 mA) and the headroom bench's operating points at seven values of iref, all at tt, and prints INL, DNL and full scale against iref and draws `doc/figures/full_scale_iref.png`, outside CI (datasheet, Full-scale adjust).
- `make reference` runs the record at 29.7 MHz on the row's own deck and twice at reltol 1e-3, with a 100 ps and a 50 ps step bound, at tt, slow and fast, and prints the row's distance from that reference, outside CI (datasheet, At the top of the band).

The project needs these tools on PATH: ngspice 45, xschem, Magic, Icarus Verilog 13 (`iverilog`, `vvp`, since version 12 cannot compile the model), GNU make and patch, Yosys, OpenROAD and KLayout with OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`) for the flow, and `signoff`, the sign-off command of this machine, with the SKY130 kit in `$PDK_ROOT` (default `/opt/pdk`). `make figure` needs KLayout's Python module (`$PYTHON_EXE`). `signoff run` judges every row of the specification and of the project's configurations. Its last line is the verdict, and only SIGNOFF PASS is signed off. The array's configuration ends SIGNOFF PASS and the converter's SIGNOFF OPEN, because own_spur_30mhz, a project row at the top of the band, misses and stands on `signoff/pending`, which signoff reads. The list also holds the project's own budget for Δ(avdd − vbp), which no signoff row judges.

## Run time

The cost of a run is counted in simulator iterations, since CPU time moves with the load on the machine and the same work has taken 69.9 to 101.6 CPU-minutes in three CI runs. Each deck ends with ngspice's `rusage totiter traniter tranpoints` and prints its CPU time from the kernel's account of its own process (`tools/cpu_seconds.sh`, since ngspice's own rusage reports elapsed time). Each command bench sums the iterations and time points over the block runs and the record that it started. The static, headroom and cell runs are operating points and have no time points.

The table gives every bench of the converter's configuration in the CI run of commit 8b0370a (2026-12-26, `.ci/run` in a fresh clone beside the lock, with an empty HOME), summed over corners and samples; its iteration counts and time points equal those of the CI run of commit 1fcd893 bench by bench. They stand beside the same bench in the CI runs of commit 383d559, before power-down and full-scale adjust, and of commit 0d0dc3b, before the array was redrawn. The CPU seconds are those of the run of 8b0370a, with four simulations side by side and nothing else on the machine. The last two columns are the final CI run, of commit 8448adb (2026-12-26, the same kind of run), in which the model bench runs its record at bin 19 in halves on the sfdr deck's own settings (Model).

| Bench | Runs | Iterations, 0d0dc3b | Iterations, 383d559 | Iterations, 8b0370a | Time points | CPU seconds | Longest run, s | CPU seconds, 78ac204 | Iterations, 8448adb | CPU seconds, 8448adb |
|---|---|---|---|---|---|---|---|---|---|---|
| function | 4 | 101,890 | 102,695 | 164,013 | 48,401 | 283 | 72 | 653 | 164,013 | 966 |
| glitch | 6 | 143,898 | 144,754 | 188,010 | 61,975 | 317 | 59 | 724 | 188,010 | 1078 |
| headroom | 7 | 1,360 | 681 | 2,940 | 0 | 19 | 4 | 33 | 2,940 | 38 |
| model | 3 | 271,669 | 490,282 | 670,868 | 223,087 | 1048 | 369 | none (stopped at 10 minutes at every corner) | 331,230 | 1938 |
| model_cells | 3 | 41,898 | 75,657 | 44,939 | 7,737 | 59 | 22 | 105 | 44,939 | 121 |
| model_mc | 8 | 81,891 | 131,013 | 148,838 | 20,632 | 189 | 26 | 346 | 148,838 | 391 |
| power | 1 | 33,571 | 34,375 | 57,977 | 21,730 | 91 | 91 | 222 | 57,977 | 354 |
| powerdown | 6 |  |  | 15,600 | 5,873 | 35 | 9 | 85 | 15,600 | 86 |
| sfdr | 4 | 218,313 | 217,370 | 341,871 | 101,433 | 576 | 158 | 1078 | 341,871 | 1901 |
| startup | 6 | 26,403 | 26,581 | 54,686 | 25,128 | 104 | 20 | 249 | 54,686 | 315 |
| static | 12 | 174,756 | 611,394 | 709,305 | 0 | 976 | 90 | 2130 | 709,305 | 3627 |
| step | 4 | 110,884 | 112,478 | 242,474 | 84,068 | 394 | 109 | 895 | 242,474 | 1394 |
| substrate | 18 | 228,707 | 228,627 | 253,080 | 71,692 | 418 | 26 | 781 | 253,080 | 1270 |
| spec check of the converter |  | 1,435,240 | 2,175,907 | 2,894,601 | 671,756 | 4508 |  | 7302 without the model | 2,554,963 | 13480 |
| its planted faults | | 65,393 | 142,873 | 128,418 | | | | | 128,418 |  |
| array_glitch, in the array's configuration | | 67,399 | 66,976 | 83,292 | | | | | 83,292 |  |
| whole run | | 1,568,032 | 2,385,756 | 3,106,311 | | | | | 2,766,673 |  |

The whole run took 3,106,311 iterations in both runs, 30.2 % more than commit 383d559, against the 10 % that the power-down and full-scale stage may add, and the figure stands on `signoff/pending` (stage2_iteration_budget). The stage's own runs account for about 270,000: the rows at 0.5 mA in function (41,347 at slow), step, sfdr and startup, the powerdown bench (15,600 for its six runs) and the three power-down faults (37,568). The rest is growth of the decks that were there before, which this change did not take apart: the model bench by 180,586, static by 97,911, step beyond its new run by about 68,000, glitch by 43,256, sfdr beyond its new run by about 40,000, power by 23,602 and substrate by 24,453, while the 1 TΩ shunt took model_cells from 75,657 to 44,939. The planted faults are the function run of the bias fault, the model_cells runs of the vlow replica fault, the logic bench of the decoder fault, which runs no simulator, and the powerdown runs at 2 mA of the three power-down faults. The flow bench ran OpenROAD for 74 CPU seconds.

`.ci/run` on commit 8b0370a took 23.4 minutes of wall time and 5136 CPU seconds (user and system time of the process tree, from `/usr/bin/time`), from the Python packages and the Python tests to the last verdict. The longest run, the model bench at slow with 233,669 iterations, used 369 s of CPU, within the limit of 10 minutes a run. `make check` passes signoff at most four runs at once, and no more than the machine has cores. On a slower machine the CI runs of commits 78ca2cc and 78ac204, the same design, ended SIGNOFF FAIL, because the model bench passed its 10 minutes, and the CI run of aae5306, with the settled record in halves, ended SIGNOFF OPEN with the model bench at 595 s of wall time at tt (Design failures, Model bench past its time limit). `.ci/run` on commit 8448adb took 64.1 minutes of wall time and 15,038 CPU seconds, on a machine that used 2.0 to 3.9 times the CPU time of the run of 8b0370a for the same iterations (function 966 against 283 s, static 3627 against 976 s). Every deck but the model bench took the iterations of 8b0370a. The model bench took 331,230 iterations against 670,868, and 317, 289 and 317 s of wall time at tt, slow and fast. The run with the most CPU time was the sfdr bench at fast, with 492 s. The whole run took 2,766,673 iterations, 16.0 % more than commit 383d559 against the 10 % of the stage, and 64.1 minutes against the 30 aimed at, and both stand on `signoff/pending` (stage2_iteration_budget).

Outside CI, on commit 03e9492 (2026-12-26): the crossings' 77 runs took 4124.5 CPU seconds and 2,249,552 iterations, two at a time beside other simulations (doc/crossings.rst). On commit 58630d5, `make adjust`'s 36 static runs and 14 headroom runs took 22 minutes of wall time, two static runs at a time beside a CI run. Earlier, on commit dba5ba4 (2026-12-25): `make sweep` took 635 CPU seconds of simulation in 8.7 minutes, `make crossings` 1834 CPU seconds and 1,049,373 iterations in 46 runs and 17.5 minutes, `make reference` 241 to 258 CPU seconds for each model bench and 291 to 336 for each reference record, and the eight switching-path runs of the datasheet 218 to 249 CPU seconds each. `make budget` was not run again on this design. Its figures in the datasheet are from commit d2d1164.

## Files

| Folder | Content |
|---|---|
| `xschem/` | leaf schematics: bias, array (typed out by `array_gen.py`), latch_driver, vlow_buffer, clock_buffer, load, decap, pd_control |
| `layout/` | the array's Magic script and the script of its picture |
| `spice/` | upper levels `core` and `nansteer`, with well diodes and the wire-load estimates outside the drawn array |
| `rtl/` | decoder |
| `model/` | real-number SystemVerilog model of the converter and its testbench |
| `flow/` | the decoder's flow script, its ORFS configuration, SDC, clock tree hook, timing script and figure reader |
| `benches/` | ngspice decks of the whole circuit and of the array alone; `benches/block/` holds the block testbenches of latch_driver and clock_buffer |
| `nansteer/` | stimuli and measurement (INL, DNL, FFT, own spur, glitch, settling, start-up, standby and wake), the full-scale adjust table, the model's block runs, benches and runner, error budget, sweep, switching-path budget, reference of the record at 29.7 MHz, plots |
| `tests/` | tests of the measurement code, the decoder testbench and the planted faults |
| `signoff/` | configurations, locked limits and the pending list |
| `crossings/` | configuration and runner of the crossings, outside CI |
| `sweep/` | configuration of the sweep's transistor records, outside CI |
| `switchpath/` | configuration of the switching path's records at 29.7 MHz, outside CI |
| `tools/` | set-up, CPU account of a deck, block testbench runner, results tables |
| `doc/` | datasheet, design review, design failures, crossings, model, error budget, decoder flow, figures |
