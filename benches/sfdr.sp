* Nansteer sfdr: full-scale sine in bin 7 of a 128-point record after 8 lead-in samples

.include clocked.sp
a_stim [rst_n d7 d6 d5 d4 d3 d2 d1 d0] stim
.model stim d_source(input_file="$ROOT/build/stimuli/sfdr.dsrc")
* The figure rests on period means, which the relaxed tolerance moves by under 0.1 mV.
* The XSPICE devices lower trtol to 1 unless xtrtol is set. The usual 7 gave the same record within
* 0.35 mV a period mean and the same own spur within 0.05 dB at tt, in 41 % of the CPU time.
.options klu reltol=4e-3 vntol=1e-5 xtrtol=7

* SAVED NODES
.save v(outp) v(outn) v(clk)

.control
set num_threads=1
* The step of 100 ps bounds each period by 50 time points. At tt it read SFDR 59.39 dBc against 59.54
* with 50 ps, in 83 % of the iterations (own spur -70.19 against -70.79 dBc). The model bench runs this
* deck at bin 19 with a tighter xtrtol of its own (Design failures, Record at the top of the band settled).
tran 100p 692n
let vdiff = v(outp) - v(outn)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata sfdr.txt vdiff clk
shell sh $ROOT/tools/cpu_seconds.sh
rusage totiter traniter tranpoints
.endc
.end
