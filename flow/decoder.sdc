# CORNER FIGURES
# Clock buffer figures in ns from its block testbench (clock_buffer_tb, make blocks): clk to the
# latch clock ck, rising and falling, ck fall to clkd fall, and the clkd fall time, with this block's
# 9.4 fF clk pin on clkd. The kit buf_2 after each output is timed from the slow and fast Liberty
# into 10 fF of latch input and wire, with a 150 ps input edge.
array set ck_rise_delay {slow 0.345 fast 0.207}
array set ck_fall_delay {slow 0.345 fast 0.208}
array set clkd_after_ck {slow 0.240 fast 0.144}
array set clkd_edge {slow 0.244 fast 0.189}
array set latch_buffer_delay {slow 0.321 fast 0.124}
set latch_margin 0.100

# A session with one corner loaded takes that corner's figures. With both loaded, as in the
# flow's own session, each check takes the slow figure for late arrival and the fast one for
# early arrival, which is the harder case for setup and for hold.
if {[info exists ::env(DECODER_CORNER)]} {
  set late $::env(DECODER_CORNER)
  set early $::env(DECODER_CORNER)
} else {
  set late slow
  set early fast
}

# CLOCKS
# clk_dsp is the converter's sample clock at the bench, ck the latch clock at the latches, and
# clkd the register clock on this block's clk port. Every register samples on the fall of clkd.
set period 5.0
create_clock -name clk_dsp -period $period -waveform [list 0 [expr {$period / 2}]]
create_clock -name ck -period $period -waveform [list 0 [expr {$period / 2}]]
create_clock -name clkd -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]

set_clock_latency -source -rise -early $ck_rise_delay($early) [get_clocks ck]
set_clock_latency -source -rise -late $ck_rise_delay($late) [get_clocks ck]
set_clock_latency -source -fall -early $ck_fall_delay($early) [get_clocks ck]
set_clock_latency -source -fall -late $ck_fall_delay($late) [get_clocks ck]

# Only the fall of clkd is characterised. Its rise gets the same latency and clocks nothing.
set clkd_early [expr {$ck_fall_delay($early) + $clkd_after_ck($early)}]
set clkd_late [expr {$ck_fall_delay($late) + $clkd_after_ck($late)}]
set_clock_latency -source -early $clkd_early [get_clocks clkd]
set_clock_latency -source -late $clkd_late [get_clocks clkd]
set_input_transition -min $clkd_edge($early) [get_ports clk]
set_input_transition -max $clkd_edge($late) [get_ports clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clkd]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The DSP puts d, rst_n and pd out 0.5 ns after each rise of the sample clock.
set dsp_inputs [get_ports {d[*] rst_n pd}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $dsp_inputs
set_input_delay 0.5 -clock clk_dsp $dsp_inputs

# OUTPUTS
# Each output drives 4 fF of wire and the A pin of a kit buf_2.
set latch_inputs [get_ports {t[*] b[*]}]
set_load 0.006 $latch_inputs

# Setup: through the buf_2, the latch input must settle 100 ps before ck rises again.
set_output_delay -max [expr {$latch_margin + $latch_buffer_delay($late)}] -clock ck $latch_inputs

# Hold: no output may move before ck falls and the latches close. The buf_2 delay is left out.
set_output_delay -min 0.0 -clock ck -clock_fall -add_delay $latch_inputs
