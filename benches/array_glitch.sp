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
.include ../build/netlist/pd_control.spice

* CLOCK
* 200 MHz through a kit buffer on vddd, high at time 0 so that the latches are transparent in the
* operating point; rising edge 0 at 5 ns
vclk clk_s 0 pulse({vddd} 0 2.45n 100p 100p 2.4n 5n)
xclkbuf clk_s vssd vssd vddd vddd clk sky130_fd_sc_hd__buf_4

* LATCH INPUTS
* Codes 127 x 4, 128 x 4, 127 x 4, as in build/stimuli/glitch.codes. Each code reaches the latch
* inputs through kit buffers about 3.6 ns after its clock edge, while the latches are closed.
vt0 t0_s 0 {vddd}
vt1 t1_s 0 {vddd}
vt2 t2_s 0 {vddd}
vt3 t3_s 0 {vddd}
vt4 t4_s 0 {vddd}
vt5 t5_s 0 {vddd}
vt6 t6_s 0 {vddd}
vt7 t7_s 0 pwl(0 0 28.5n 0 28.6n {vddd} 48.5n {vddd} 48.6n 0)
vt8 t8_s 0 0
vt9 t9_s 0 0
vt10 t10_s 0 0
vt11 t11_s 0 0
vt12 t12_s 0 0
vt13 t13_s 0 0
vt14 t14_s 0 0
vb0 b0_s 0 pwl(0 {vddd} 28.5n {vddd} 28.6n 0 48.5n 0 48.6n {vddd})
vb1 b1_s 0 pwl(0 {vddd} 28.5n {vddd} 28.6n 0 48.5n 0 48.6n {vddd})
vb2 b2_s 0 pwl(0 {vddd} 28.5n {vddd} 28.6n 0 48.5n 0 48.6n {vddd})
vb3 b3_s 0 pwl(0 {vddd} 28.5n {vddd} 28.6n 0 48.5n 0 48.6n {vddd})

* BUFFERS
xbuf_t0 t0_s vssd vssd vddd vddd t0 sky130_fd_sc_hd__buf_2
xbuf_t1 t1_s vssd vssd vddd vddd t1 sky130_fd_sc_hd__buf_2
xbuf_t2 t2_s vssd vssd vddd vddd t2 sky130_fd_sc_hd__buf_2
xbuf_t3 t3_s vssd vssd vddd vddd t3 sky130_fd_sc_hd__buf_2
xbuf_t4 t4_s vssd vssd vddd vddd t4 sky130_fd_sc_hd__buf_2
xbuf_t5 t5_s vssd vssd vddd vddd t5 sky130_fd_sc_hd__buf_2
xbuf_t6 t6_s vssd vssd vddd vddd t6 sky130_fd_sc_hd__buf_2
xbuf_t7 t7_s vssd vssd vddd vddd t7 sky130_fd_sc_hd__buf_2
xbuf_t8 t8_s vssd vssd vddd vddd t8 sky130_fd_sc_hd__buf_2
xbuf_t9 t9_s vssd vssd vddd vddd t9 sky130_fd_sc_hd__buf_2
xbuf_t10 t10_s vssd vssd vddd vddd t10 sky130_fd_sc_hd__buf_2
xbuf_t11 t11_s vssd vssd vddd vddd t11 sky130_fd_sc_hd__buf_2
xbuf_t12 t12_s vssd vssd vddd vddd t12 sky130_fd_sc_hd__buf_2
xbuf_t13 t13_s vssd vssd vddd vddd t13 sky130_fd_sc_hd__buf_2
xbuf_t14 t14_s vssd vssd vddd vddd t14 sky130_fd_sc_hd__buf_2
xbuf_b0 b0_s vssd vssd vddd vddd b0 sky130_fd_sc_hd__buf_2
xbuf_b1 b1_s vssd vssd vddd vddd b1 sky130_fd_sc_hd__buf_2
xbuf_b2 b2_s vssd vssd vddd vddd b2 sky130_fd_sc_hd__buf_2
xbuf_b3 b3_s vssd vssd vddd vddd b3 sky130_fd_sc_hd__buf_2

* SAVED NODES
.save v(outp) v(outn) v(clk)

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
rusage totiter traniter tranpoints
.endc
.end
