* Bench fixture of the whole circuit: supplies, grounds and loads

.param vddl=1.8 vddd=1.8 avdd_ramp=0
* pd starts low, or high with pd_start = 1, falls at pd_leave and rises at pd_enter, in 1 ns edges;
* the defaults lie past every run's end, so pd stays low
.param pd_start=0 pd_leave=1 pd_enter=2
.include ../spice/nansteer.sp
.include ../spice/core.sp

* SUPPLIES
* avdd_ramp > 0 brings avdd up from 0 V in that time. Held at vdd, the source's corner sits at 1 ns:
* a corner at 1 ps set a first time step near 10 fs, where the decaps' companion conductances
* (about 450 pF / 10 fs) left the matrix too ill-conditioned, and some runs stopped there
* (timestep too small).
vavdd avdd_s 0 pwl(0 {avdd_ramp > 0 ? 0 : vdd} {max(avdd_ramp, 1n)} {vdd})
ravdd avdd_s avdd_l 0.5
lavdd avdd_l avdd 1n
vvddl vddl_s 0 {vddl}
rvddl vddl_s vddl_l 0.5
lvddl vddl_l vddl 1n
vvddd vddd_s 0 {vddd}
rvddd vddd_s vddd_l 0.5
lvddd vddd_l vddd 1n

* POWER-DOWN
vpd pd 0 pwl(0 {pd_start * vddl} {pd_leave} {pd_start * vddl} {pd_leave + 1n} 0 {pd_enter} 0 {pd_enter + 1n} {vddl})

* GROUNDS
vagnd agnd_s 0 0
ragnd agnd_s agnd_l 0.5
lagnd agnd_l agnd 1n
vvssl vssl_s 0 0
rvssl vssl_s vssl_l 0.5
lvssl vssl_l vssl 1n
vvssd vssd_s 0 0
rvssd vssd_s vssd_l 0.5
lvssd vssd_l vssd 1n
* vssb and vsub come from one noisy node, where the substrate bench puts its square wave. Its
* period sets breakpoints even at zero amplitude, so a bench of microseconds may lengthen it.
.param noise_period=10n
vnoise noise 0 pulse(0 0 2n 1n 1n 4n {noise_period})
rvssb noise vssb_l 0.5
lvssb vssb_l vssb 1n
rvsub noise vsub_l 0.5
lvsub vsub_l vsub 1n

* DAC
xdut outp outn iref clk clkd
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3
+ avdd agnd vddl vssl vssb vsub pd nansteer
cloadp outp agnd 1p
cloadn outn agnd 1p
