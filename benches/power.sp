* Nansteer power: codes 0 and 255 alternating at 200 MS/s

.include clocked.sp
a_stim [rst_n d7 d6 d5 d4 d3 d2 d1 d0] stim
.model stim d_source(input_file="$ROOT/build/stimuli/power.dsrc")
.options klu reltol=4e-3 vntol=1e-5

* SAVED NODES
.save v(avdd) v(avdd_s) v(vddl_s) i(vavdd) i(vvddl) v(xdut.xcore.vlow)

.control
set num_threads=1
tran 50p 90n
meas tran vlow_idle find v(xdut.xcore.vlow) at=0
let vlow_drive = v(avdd) - v(xdut.xcore.vlow)
meas tran drive_idle find vlow_drive at=0

* Whole periods from edge 2 to edge 16, in steady alternation
let pavdd = -v(avdd_s) * i(vavdd)
let pvddl = -v(vddl_s) * i(vvddl)
meas tran avdd_w avg pavdd from=15n to=85n
meas tran vddl_w avg pvddl from=15n to=85n
meas tran vlow_max max v(xdut.xcore.vlow) from=15n to=85n
meas tran drive_min min vlow_drive from=15n to=85n
meas tran vlow_mean avg v(xdut.xcore.vlow) from=15n to=85n
let total_mw = (avdd_w + vddl_w) * 1000
let avdd_mw = avdd_w * 1000
let vddl_mw = vddl_w * 1000

* vlow against avdd, as in the step bench; the rise of its mean is the standing-current shortfall
let vlow_droop_mv = (drive_idle - drive_min) * 1000
let vlow_ground_mv = (vlow_max - vlow_idle) * 1000
let vlow_shift_mv = (vlow_mean - vlow_idle) * 1000
print total_mw avdd_mw vddl_mw vlow_droop_mv vlow_ground_mv vlow_shift_mv
shell sh $ROOT/tools/cpu_seconds.sh
rusage totiter traniter tranpoints
.endc
.end
