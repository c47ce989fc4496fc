* Nansteer function: 64 codes at 200 MS/s through the decoder, whole circuit

.include clocked.sp
a_stim [rst_n d7 d6 d5 d4 d3 d2 d1 d0] stim
.model stim d_source(input_file="$ROOT/build/stimuli/function.dsrc")
* Settled samples only, so the tolerance is relaxed and the step is left to the error control with
* a 200 ps bound (at tt: the same full scale and code error 0.0727 against 0.0731 LSB with 100 ps, in
* 7 % fewer iterations). xtrtol=7 keeps the XSPICE devices from lowering trtol to 1. The latch timing is read
* in the glitch bench, whose 10 ps bound keeps the clock bridge from seeing clkd late.
.options klu reltol=4e-3 vntol=1e-5 xtrtol=7

* SAVED NODES
.save v(outp) v(outn) v(xdut.outp_a) v(xdut.outn_a) v(clk)

.control
set num_threads=1
tran 200p 332n
let vdiff = v(outp) - v(outn)
let ip = (v(xdut.outp_a) - v(outp)) / 2
let in = (v(xdut.outn_a) - v(outn)) / 2
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata function.txt vdiff ip in clk
shell sh $ROOT/tools/cpu_seconds.sh
rusage totiter traniter tranpoints
.endc
.end
