* Nansteer step: 0 to 255 and back, settling and supply droop

.include clocked.sp
a_stim [rst_n d7 d6 d5 d4 d3 d2 d1 d0] stim
.model stim d_source(input_file="$ROOT/build/stimuli/step.dsrc")
.options klu

.control
set num_threads=1
tran 10p 71n 0 10p
let vdiff = v(outp) - v(outn)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata step.txt vdiff clk

* SUPPLY DROOP
* Code 255 takes effect after edge 5 (30 ns), code 0 after edge 9 (50 ns).
meas tran vddl_ref avg v(vddl) from=27n to=30n
meas tran vddl_min min v(vddl) from=30n to=35n
meas tran vlow_ref avg v(xdut.xcore.vlow) from=27n to=30n
meas tran vlow_max max v(xdut.xcore.vlow) from=30n to=35n
meas tran vlow_min min v(xdut.xcore.vlow) from=30n to=35n
let vddl_droop_mv = (vddl_ref - vddl_min) * 1000
let vlow_droop_mv = max(vlow_max - vlow_ref, vlow_ref - vlow_min) * 1000
print vddl_droop_mv vlow_droop_mv
rusage time
.endc
.end
