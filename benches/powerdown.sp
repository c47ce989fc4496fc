* Nansteer power-down: wake, entry and standby, with code 255 held at the latch inputs

.include fixture.sp
.include held_code.sp
.param code=255 iref_dc=62.75u
* The run starts in power-down, from its operating point: the state that any length of power-down
* leaves. pd falls at 100 ns, the converter wakes and runs, and pd rises again at 1.9 us and stays
* high to the end at 3.25 us, over whose last microsecond the standby current is read.
.param pd_start=1 pd_leave=100n pd_enter=1.9u pd_clock=3.115u
* the substrate node stays quiet here; a 10 ns period would set 300 breakpoints
.param noise_period=10u
* In power-down the array's sources, cascodes and switch nodes float on leakage, and at the default
* abstol and chgtol every clock edge took some 480 time points. Currents of 10 nA and charges of
* 1 fC are far below the 10 uA of the standby row; reltol stays at 1e-3 for the wake's 0.39 % band.
* Gear integration: with trapezoidal steps of 20 ns the wake's tail rang by +-2 LSB at 0.5 mA.
* Steps of at most 5 ns: at fast and 0.5 mA the wake read 719, 841, 890 and 892 ns with steps of
* at most 20, 10 and 2 ns and with 2 ns at reltol 1e-4.
.options klu abstol=1e-8 chgtol=1e-12 vntol=1e-5 method=gear

* REFERENCE CURRENT
* The chip's reference turns iref off with pd: the sink is off while pd is high, ramps to iref_dc
* in 50 ns after pd falls and back to zero in 50 ns after it rises. The ramp is the reference's,
* so the wake counts it.
iref iref agnd pwl(0 0 {pd_leave} 0 {pd_leave + 50n} {iref_dc} {pd_enter} {iref_dc} {pd_enter + 50n} 0)
rref iref agnd 100meg
cref iref agnd 1p

* CLOCK
* High (latches open) outside the burst, so the latches pass the held code as soon as pd falls. In
* the last 135 ns of the run it runs at 200 MHz at the macro's pin for 20 periods (pd_clock), so the
* standby mean shows whether the clock buffer has stopped: running, it would draw over 100 uA from
* vddl. Its kit buffer stands for the chip's clock tree, on a supply and ground of its own that the
* standby sums leave out. pd_clock past the run's end leaves the clock high throughout.
vclk clk_s 0 pulse({vddd} 0 {pd_clock} 100p 100p 2.4n 5n 20)
vvddc vddc 0 {vddd}
vvssc vssc 0 0
xclkbuf clk_s vssc vssc vddc vddc clk sky130_fd_sc_hd__buf_4

* SAVED NODES
.save v(outp) v(outn) v(pd) v(iref) v(xdut.vbc) v(xdut.xcore.ck)
+ i(vavdd) i(vvddl) i(vvddd) i(vagnd) i(vvssl) i(vvssd) i(vnoise)

.control
set num_threads=1
tran 1n 3.25u 0 5n
* currents delivered by the three supplies, and the currents returned through the grounds: agnd,
* vssl, vssd, and vssb with vsub, which share one source
let supply = -(i(vavdd) + i(vvddl) + i(vvddd))
let ground = i(vagnd) + i(vvssl) + i(vvssd) + i(vnoise)
let vdiff = v(outp) - v(outn)
let vbp = v(iref)
let vbc = v(xdut.vbc)
let pd = v(pd)
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt pd vdiff v(outp) v(outn) supply ground vbp vbc v(xdut.xcore.ck)
shell sh $ROOT/tools/cpu_seconds.sh
rusage totiter traniter tranpoints
.endc
.end
