* Nansteer startup: avdd ramped from 0 V with code 255 held, output current against time

.include fixture.sp
.include held_code.sp
.param avdd_ramp=100n code=255
* iref_dc sets the full scale: 62.75 uA for 2 mA, 15.7 uA for 0.5 mA
.param iref_dc=62.75u
.options klu

* REFERENCE CURRENT
* An nMOS mirror stands in for the iref sink here, because an ideal sink would drive iref far
* below ground while avdd is low and so start the bias by force. It is wide for a Vdsat near
* 0.1 V, since vbp settles at 0.26 V at slow.
isink_ref vddd sink_g {iref_dc}
xsink_d sink_g sink_g agnd agnd sky130_fd_pr__nfet_01v8 W=48 L=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xsink_m iref sink_g agnd agnd sky130_fd_pr__nfet_01v8 W=48 L=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
cref iref agnd 1p

* clock held high, so every latch passes the held code
vclk clk_s 0 {vddd}
xclkbuf clk_s vssd vssd vddd vddd clk sky130_fd_sc_hd__buf_4

* SAVED NODES
.save v(xdut.outp_a) v(outp) v(avdd)

.control
set num_threads=1
tran 2n 2u
let iout = (v(xdut.outp_a) - v(outp)) / 2
let avdd = v(avdd)
set wr_singlescale
set wr_vecnames
wrdata startup.txt avdd iout
shell sh $ROOT/tools/cpu_seconds.sh
rusage totiter traniter tranpoints
.endc
.end
