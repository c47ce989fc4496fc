* Nansteer static: 256 operating points with the latches transparent

.include fixture.sp
.include iref_sink.sp
.include held_code.sp
* Every code change flips at least one latch, from which the Newton step off the last point almost
* never converges, and ngspice then falls back on gmin stepping. noopiter goes there at once. The
* gmin factor stays at its default: with the cascodes beside the switches a factor of 1000 took 97,655
* iterations a sample against 50,167, for the same levels to the last digit printed.
.options klu noopiter

* clock held high, so every latch passes its input
vclk clk_s 0 {vddd}
xclkbuf clk_s vssd vssd vddd vddd clk sky130_fd_sc_hd__buf_4

* SAVED NODES
.save v(code) v(outp) v(outn)

.control
set num_threads=1
dc vcode 0 255 1
let code = v(code)
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata static.txt code vdiff
shell sh $ROOT/tools/cpu_seconds.sh
rusage totiter traniter tranpoints
.endc
.end
