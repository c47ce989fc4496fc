* Whole circuit with its clock running and the decoder in the loop

.include fixture.sp
.include iref_sink.sp
.include frontend.sp

* CLOCK
* 200 MHz through a kit buffer on vddd. It starts high, so that the latches are transparent in
* the operating point and hold a defined state; rising edge 0 is at 5 ns.
vclk clk_s 0 pulse({vddd} 0 2.45n 100p 100p 2.4n 5n)
xclkbuf clk_s vssd vssd vddd vddd clk sky130_fd_sc_hd__buf_4

* DECODER
xdecoder clkd rst_n pd d7 d6 d5 d4 d3 d2 d1 d0
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 vddd vssd frontend
