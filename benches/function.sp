* Nansteer function: 64 codes at 200 MS/s through the decoder, whole circuit

.include clocked.sp
a_stim [rst_n d7 d6 d5 d4 d3 d2 d1 d0] stim
.model stim d_source(input_file="$ROOT/build/stimuli/function.dsrc")
* Settled samples only, so the tolerance is relaxed. The 20 ps step bounds how late the clock
* bridge sees clkd, which the hold margin would otherwise gain. xtrtol=7 keeps the XSPICE devices
* from lowering trtol to 1: at tt it moved the code error by 0.0001 LSB and the hold margin by 2.3 ps,
* in 116 s of CPU.
.options klu reltol=4e-3 vntol=1e-5 xtrtol=7

* SAVED NODES
.save v(outp) v(outn) v(xdut.outp_a) v(xdut.outn_a) v(clk) v(xdut.xcore.ck_tree)
.save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(b0) v(b1) v(b2) v(b3)

.control
set num_threads=1
tran 20p 332n 0 20p
let vdiff = v(outp) - v(outn)
let ip = (v(xdut.outp_a) - v(outp)) / 2
let in = (v(xdut.outn_a) - v(outn)) / 2
let clk = v(clk)
let ck = v(xdut.xcore.ck_tree)
let t0 = v(t0)
let t1 = v(t1)
let t2 = v(t2)
let t3 = v(t3)
let t4 = v(t4)
let t5 = v(t5)
let t6 = v(t6)
let t7 = v(t7)
let t8 = v(t8)
let t9 = v(t9)
let t10 = v(t10)
let t11 = v(t11)
let t12 = v(t12)
let t13 = v(t13)
let t14 = v(t14)
let b0 = v(b0)
let b1 = v(b1)
let b2 = v(b2)
let b3 = v(b3)
set wr_singlescale
set wr_vecnames
wrdata function.txt vdiff ip in clk ck t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3
shell sh $ROOT/tools/cpu_seconds.sh
rusage totiter traniter tranpoints
.endc
.end
