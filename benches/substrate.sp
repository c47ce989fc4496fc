* Nansteer substrate: 50 mV 100 MHz square on vsub and vssb, codes 128 and 255, clock running

.include fixture.sp
.include iref_sink.sp
.include held_code.sp
* The step is left to the error control with a 100 ps bound, not the 20 ps that tstep would set.
* A 50 ps bound read the ripple 0.2 % and the bias difference 1 % higher than 20 ps, in 38 % fewer
* iterations, and 100 ps read them 1.9 % and 3.3 % higher again, in 20 % fewer (tt, 6 samples).
* Each change reads the figures higher, on the side of the limit.
.options klu reltol=4e-3 vntol=1e-5

* CLOCK
vclk clk_s 0 pulse({vddd} 0 2.45n 100p 100p 2.4n 5n)
xclkbuf clk_s vssd vssd vddd vddd clk sky130_fd_sc_hd__buf_4

* The code is held, so the decoder would not act; its buffers are driven from the code node.
* Each code runs once quiet and once with the square, from the same start, and the figure is the
* difference of the two.
* SAVED NODES
.save v(outp) v(outn) v(avdd) v(iref)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CODE 128
alter vcode dc = 128
alter @vnoise[pulse] = [ 0 0 2n 1n 1n 4n 10n ]
tran 100p 36n
let vdiff = v(outp) - v(outn)
let avdd_vbp = v(avdd) - v(iref)
wrdata substrate_quiet_128.txt vdiff avdd_vbp
alter @vnoise[pulse] = [ 0 0.05 2n 1n 1n 4n 10n ]
tran 100p 36n
let vdiff = v(outp) - v(outn)
let avdd_vbp = v(avdd) - v(iref)
wrdata substrate_noisy_128.txt vdiff avdd_vbp

* CODE 255
alter vcode dc = 255
alter @vnoise[pulse] = [ 0 0 2n 1n 1n 4n 10n ]
tran 100p 36n
let vdiff = v(outp) - v(outn)
let avdd_vbp = v(avdd) - v(iref)
wrdata substrate_quiet_255.txt vdiff avdd_vbp
alter @vnoise[pulse] = [ 0 0.05 2n 1n 1n 4n 10n ]
tran 100p 36n
let vdiff = v(outp) - v(outn)
let avdd_vbp = v(avdd) - v(iref)
wrdata substrate_noisy_255.txt vdiff avdd_vbp
shell sh $ROOT/tools/cpu_seconds.sh
rusage totiter traniter tranpoints
.endc
.end
