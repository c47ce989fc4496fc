* Whole circuit on a full-scale coherent sine of 128 points after 8 lead-in samples; the deck that
* includes this names the stimulus

.include clocked.sp
* The figure rests on period means, which the relaxed tolerance moves by under 0.1 mV.
* The XSPICE devices lower trtol to 1 unless xtrtol is set. The usual 7 gave the same record within
* 0.35 mV a period mean and the same own spur within 0.05 dB at tt, in 41 % of the CPU time.
.options klu reltol=4e-3 vntol=1e-5 xtrtol=7

* SAVED NODES
.save v(outp) v(outn) v(clk)

.control
set num_threads=1
tran 50p 692n
let vdiff = v(outp) - v(outn)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata sfdr.txt vdiff clk
shell sh $ROOT/tools/cpu_seconds.sh
rusage totiter traniter tranpoints
.endc
