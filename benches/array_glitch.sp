* Nansteer array alone: midscale major carry on the drawn array

.include fixture.sp
.include iref_sink.sp

* DRIVE
* The converter's blocks around the array only drive and load it here, so they come from their
* schematics and are not cells of this configuration.
.include ../build/netlist/bias.spice
.include ../build/netlist/latch_driver.spice
.include ../build/netlist/vlow_buffer.spice
.include ../build/netlist/clock_buffer.spice
.include ../build/netlist/load.spice
.include ../build/netlist/decap.spice

* CLOCK
* 200 MHz, high at time 0 so that the latches are transparent in the operating point; rising edge 0 at 5 ns
vclk clk 0 pulse({vddd} 0 2.45n 100p 100p 2.4n 5n)

* LATCH INPUTS
* Codes 127 x 4, 128 x 4, 127 x 4, as in build/stimuli/glitch.codes. Each code reaches the latch
* inputs 3.5 ns after its clock edge, while the latches are closed, with 100 ps edges.
vt0 t0 0 {vddd}
vt1 t1 0 {vddd}
vt2 t2 0 {vddd}
vt3 t3 0 {vddd}
vt4 t4 0 {vddd}
vt5 t5 0 {vddd}
vt6 t6 0 {vddd}
vt7 t7 0 pwl(0 0 28.5n 0 28.6n {vddd} 48.5n {vddd} 48.6n 0)
vt8 t8 0 0
vt9 t9 0 0
vt10 t10 0 0
vt11 t11 0 0
vt12 t12 0 0
vt13 t13 0 0
vt14 t14 0 0
vb0 b0 0 pwl(0 {vddd} 28.5n {vddd} 28.6n 0 48.5n 0 48.6n {vddd})
vb1 b1 0 pwl(0 {vddd} 28.5n {vddd} 28.6n 0 48.5n 0 48.6n {vddd})
vb2 b2 0 pwl(0 {vddd} 28.5n {vddd} 28.6n 0 48.5n 0 48.6n {vddd})
vb3 b3 0 pwl(0 {vddd} 28.5n {vddd} 28.6n 0 48.5n 0 48.6n {vddd})
.options klu

.control
set num_threads=1
tran 10p 71n 0 10p
let vdiff = v(outp) - v(outn)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata array_glitch.txt vdiff clk
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
