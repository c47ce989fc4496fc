* Nansteer step: 0 to 255 and back, settling and supply droop

.include clocked.sp
a_stim [rst_n d7 d6 d5 d4 d3 d2 d1 d0] stim
.model stim d_source(input_file="$ROOT/build/stimuli/step.dsrc")
.options klu

* SAVED NODES
.save v(outp) v(outn) v(clk) v(vddl) v(vssl) v(avdd) v(xdut.xcore.vlow)

.control
set num_threads=1
* A 20 ps bound gave the same settling and droops as 10 ps at tt within 0.002 mV, in 11 % fewer
* iterations. The glitch bench keeps 10 ps, since its latch margins moved by 3 ps with 20 ps.
tran 20p 71n 0 20p
let vdiff = v(outp) - v(outn)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata step.txt vdiff clk

* SUPPLY DROOP
* Code 255 takes effect after edge 5 (30 ns), code 0 after edge 9 (50 ns).
meas tran vddl_ref avg v(vddl) from=27n to=30n
meas tran vddl_min min v(vddl) from=30n to=35n
let rail = v(vddl) - v(vssl)
meas tran rail_ref avg rail from=27n to=30n
meas tran rail_min min rail from=30n to=35n
* vddl is judged against ground, the reference of outn, into which it couples through the off
* switches; vddl_rail_mv is the droop across the decap.
* vlow is judged against avdd, since its decap ties it to avdd and the switch sources follow
* avdd; against ground it also carries the avdd bounce of the bench supply.
let vlow_drive = v(avdd) - v(xdut.xcore.vlow)
meas tran drive_ref avg vlow_drive from=27n to=30n
meas tran drive_max max vlow_drive from=30n to=35n
meas tran drive_min min vlow_drive from=30n to=35n
meas tran vlow_ref avg v(xdut.xcore.vlow) from=27n to=30n
meas tran vlow_max max v(xdut.xcore.vlow) from=30n to=35n
meas tran vlow_min min v(xdut.xcore.vlow) from=30n to=35n
let vddl_droop_mv = (vddl_ref - vddl_min) * 1000
let vlow_droop_mv = max(drive_max - drive_ref, drive_ref - drive_min) * 1000
let vlow_ground_mv = max(vlow_max - vlow_ref, vlow_ref - vlow_min) * 1000
let vddl_rail_mv = (rail_ref - rail_min) * 1000
print vddl_droop_mv vddl_rail_mv vlow_droop_mv vlow_ground_mv
shell sh $ROOT/tools/cpu_seconds.sh
rusage totiter traniter tranpoints
.endc
.end
