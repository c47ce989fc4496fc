# Nansteer

Nansteer is an 8-bit, 200 MS/s current-steering transmit DAC in SKY130 for a powerline and field-bus modem chip. It delivers 2 mA of differential full scale into on-chip 200 Ω loads. The DSP beside it bounces ground and substrate by tens of millivolts, so the signal path never touches the substrate. Only pMOS carry signal current, in n-wells on the clean `avdd`. Every nMOS sits in deep n-well with its p-well tied to its own source, the latches and drivers run on their own supply (`vddl`, `vssl`), the bias nMOS on `vssb`, and the two output branches are placed side by side.

The converter is a first cut at transistor level. Every block is a schematic, the decoder is SystemVerilog run in the loop through ngspice's d_cosim, and the array layout, the real-number model, the decoder's flow and the datasheet are not built yet (see `signoff/pending`).

## Block diagram

```
 d[7:0] ─► decoder (SV, d_cosim) ─► t[14:0], b[3:0] ─► latch_driver x19 ─► array: 19 cells ─► outp ─┬─ load ─ agnd
            register on falling clkd  (kit buffers)     (vddl, vssl)        source, cascode,   outn ─┘
 clk ─► clock_buffer ─► latch clocks ───────────────────┘      ▲            switch pair
                    └─► clkd (register clock)            vlow_buffer ◄─ ivlow
 iref ◄─ bias (avdd, vssb) ─► vbp, vbc, ivlow ────────────────────────────────────┘
```

The array holds 15 unary cells of 16 units and binary cells of 1, 2, 4 and 8 units, with I_LSB = 7.843 µA. The bias mirrors iref (62.75 µA, eight units) into vbp and a wide-swing cascode bias vbc. vlow_buffer is an nMOS follower in deep n-well that holds the low level of the switch gates at 0.15 V and sinks the charge that the drivers pull from them. The decoder register runs on the falling edge of clkd, which the clock buffer takes after the latch clock, so the register launches only after the latches have closed.

## Results

Each figure is the worst at its corner, over the mismatch samples where the row has them (12 for inl and dnl, 6 for substrate), from the CI run of commit 42a25bd on 2026-12-24. Every analog figure comes from the schematic, since no layout exists yet. The rows from full_scale to flow_hold are the specification's; the rest are the project's own, from the design review's budgets and from its second review. vddl_droop and startup_delay (at slow) are unmet and on the pending list, and "not built" marks a row whose part waits on the pending list. The table was written by `tools/results.py` from that run's folder.

| Row | Limit | Unit | tt | slow | fast | Bench |
|---|---|---|---|---|---|---|
| full_scale | 1.96 to 2.04 | mA | 1.992 |  |  | function |
| code_error | ≤ 1 | LSB | 0.1616 | 0.1711 | 0.1593 | function |
| inl | ≤ 1 | LSB | 0.3196 |  |  | static |
| dnl | ≤ 0.5 | LSB | 0.3513 |  |  | static |
| settling | ≤ 4 | ns | 1.97 | 2.333 | 1.79 | step |
| glitch | ≤ 10 | pV s | 0.5759 | 0.7606 | 0.3365 | glitch |
| sfdr | ≥ 50 | dBc | 57.28 | 57.51 | 57.3 | sfdr |
| substrate | ≤ 0.5 | mV | 0.1614 | 0.2112 | 0.1182 | substrate |
| power | ≤ 12 | mW | 6.569 |  |  | power |
| model_sfdr | ≤ 3 | dB | not built |  |  | model |
| logic_bench | ≤ 0 | count | 0 |  |  | logic |
| logic_reset | ≤ 0 | count | 0 |  |  | logic |
| flow_routing | ≤ 0 | count | not built |  |  | flow |
| flow_setup | ≥ 0 | ns | not built |  |  | flow |
| flow_hold | ≥ 0 | ns | not built |  |  | flow |
| latch_hold | ≥ 100 | ps | 285.4 | 379.6 | 242.3 | function |
| late_data_setup | ≥ 100 | ps | 644.4 | 464.4 | 708.1 | glitch |
| late_data_glitch | ≤ 10 | pV s | 0.5755 | 0.7605 | 0.3361 | glitch |
| vddl_droop | ≤ 10 | mV | 23.02 | 12.86 | 34.74 | step |
| vlow_step_droop | ≤ 20 | mV | 4.06 | 3.554 | 4.592 | step |
| vlow_power_droop | ≤ 20 | mV | 9.875 |  |  | power |
| source_headroom | ≥ 50 | mV | 120.2 | 70.12 | 186.1 | headroom |
| cascode_headroom | ≥ 50 | mV | 287.1 | 78.64 | 470.8 | headroom |
| startup_current | ≥ 1.9 | mA | 1.974 | 1.921 | 2.004 | startup |
| startup_delay | ≤ 500 | ns | 458.7 | 563.7 | 480 | startup |

The spectrum below was written by `make sim` (sfdr bench at tt, schematic), which gave the same 57.3 dBc.

![Spectrum of the 128-point full-scale record at tt](doc/figures/spectrum_tt.png)

## Ports

| Port | Direction | Range | Use |
|---|---|---|---|
| outp, outn | output | 0 to 0.50 V | differential output across the on-chip loads; code 255 puts all current on outp |
| iref | input | | 62.75 µA sunk by the chip's reference (8 I_LSB) |
| clk | input | vddl logic | 200 MHz sample clock; latches are transparent while it is high |
| clkd | output | vddl logic | decoder register clock, taken after the latch clock |
| t[14:0], b[3:0] | input | vddd logic | thermometer and binary bits from the decoder register |
| avdd | supply | 1.62 to 1.98 V | array, bias pMOS, every signal n-well, load shield well |
| agnd | ground | 0 V | load returns and the avdd decap |
| vddl | supply | 1.62 to 1.98 V | latches, drivers, clock buffer, vlow buffer and their deep n-wells |
| vssl | ground | 0 V | sources and p-wells of latch, driver and clock nMOS; the vlow sink |
| vssb | ground | 0 V | sources and p-wells of the bias nMOS |
| vsub | substrate | | p-substrate, reached by the well junction diodes |

The decoder `decoder` has `clk` (from clkd), `rst_n` (asynchronous, active low, resets to midscale), `d[7:0]` (offset binary), `t[14:0]` and `b[3:0]`.

## Use

Two commands, each of which installs the Python packages that it needs:

- `make sim` runs the whole circuit at tt on a full-scale sine (the sfdr bench), prints its figures and writes the spectrum to `build/spectrum.png`.
- `make check` runs the Python tests, prints the pending list and then the whole `signoff run`.

The project needs these tools on PATH: ngspice 45, xschem, Icarus Verilog (`iverilog`, `vvp`), GNU make and patch, and `signoff`, the sign-off command of this machine, with the SKY130 kit in `$PDK_ROOT` (default `/opt/pdk`). `signoff run` judges every row of the specification and of `signoff/nansteer.toml`; its last line is the verdict, and only SIGNOFF PASS is signed off. While parts are on `signoff/pending`, the run ends SIGNOFF OPEN.

## Run time

CPU time of every ngspice run in the CI run of commit 42a25bd on 2026-12-24, as each deck printed it from the kernel's account of its own process (`tools/cpu_seconds.sh`, since ngspice's own rusage reports elapsed time), summed over corners and samples. `make check` runs four simulations side by side.

| Bench | Runs | CPU seconds, all runs | Longest run, s |
|---|---|---|---|
| function | 3 | 560 | 201 |
| glitch | 6 | 271 | 48 |
| headroom | 3 | 4 | 1 |
| power | 1 | 44 | 44 |
| sfdr | 3 | 811 | 287 |
| startup | 3 | 41 | 16 |
| static | 12 | 596 | 95 |
| step | 3 | 151 | 53 |
| substrate | 18 | 568 | 35 |
| all ngspice runs of the spec check | | 3046 | |

The planted fault of the bias replica reruns function at tt (126 s), and the decoder fault reruns the logic bench, which prints no CPU figure. The whole `.ci/run`, from the Python packages to the verdict, took 53.6 CPU-minutes (user and system time of the process tree, from `/usr/bin/time`) and 15.4 minutes of wall time. Parsing of the netlists and models is inside each run's figure. The longest run used 287 s of CPU, within the limit of 10 minutes a run.

## Files

| Folder | Content |
|---|---|
| `xschem/` | leaf schematics: bias, array (written by `array_gen.py`), latch_driver, vlow_buffer, clock_buffer, load, decap |
| `spice/` | upper levels `core` and `nansteer`, with well diodes and wire-load estimates |
| `rtl/` | decoder |
| `benches/` | ngspice decks of the whole circuit; `benches/block/` holds block benches of latch_driver and clock_buffer, which CI doesn't run |
| `nansteer/` | stimuli and measurement (INL, DNL, FFT, glitch, settling, start-up) |
| `tests/` | tests of the measurement code, the decoder testbench and the planted faults |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | design review and design failures |
