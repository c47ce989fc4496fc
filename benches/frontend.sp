.param reg_delay=10p
.param reg_edge=100p

.subckt frontend clkd rst_n pd d7 d6 d5 d4 d3 d2 d1 d0
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ b3 b2 b1 b0 vddd vssd

* CLOCK BRIDGE
a_clock [clkd] [clk] clock_bridge
.model clock_bridge adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)
* The bridge draws no current, so the decoder's clk pin is this capacitor: the clkbuf_8 input and
* 5.6 fF of wire at slow, as the decoder's flow reports it (flow bench, commit e546fe3).
c_clk clkd vssd 9.4f

* POWER-DOWN
* pd comes in at vddl levels, which the decoder's input cells take at vddd levels
a_pd [pd] [pd_d] pd_bridge
.model pd_bridge adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)

* DECODER
* Port vectors follow the module's declaration order, each bus MSB first.
a_decoder [clk rst_n pd_d d7 d6 d5 d4 d3 d2 d1 d0]
+ [q_t14 q_t13 q_t12 q_t11 q_t10 q_t9 q_t8 q_t7 q_t6 q_t5 q_t4 q_t3 q_t2 q_t1 q_t0 q_b3 q_b2 q_b1 q_b0]
+ null decoder_model
.model decoder_model d_cosim(simulation="ivlng" sim_args=["$ROOT/build/decoder.vvp"]
+ delay={reg_delay})

* LEVEL BRIDGE
* The register's clock-to-output time sits in the d_cosim delay, because dac_bridge has no delay.
a_level [q_t14 q_t13 q_t12 q_t11 q_t10 q_t9 q_t8 q_t7 q_t6 q_t5 q_t4 q_t3 q_t2 q_t1 q_t0 q_b3 q_b2 q_b1 q_b0]
+ [l_t14 l_t13 l_t12 l_t11 l_t10 l_t9 l_t8 l_t7 l_t6 l_t5 l_t4 l_t3 l_t2 l_t1 l_t0 l_b3 l_b2 l_b1 l_b0] level_bridge
.model level_bridge dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise={reg_edge} t_fall={reg_edge})

* OUTPUT BUFFERS
x_t14 l_t14 vssd vssd vddd vddd t14 sky130_fd_sc_hd__buf_2
x_t13 l_t13 vssd vssd vddd vddd t13 sky130_fd_sc_hd__buf_2
x_t12 l_t12 vssd vssd vddd vddd t12 sky130_fd_sc_hd__buf_2
x_t11 l_t11 vssd vssd vddd vddd t11 sky130_fd_sc_hd__buf_2
x_t10 l_t10 vssd vssd vddd vddd t10 sky130_fd_sc_hd__buf_2
x_t9 l_t9 vssd vssd vddd vddd t9 sky130_fd_sc_hd__buf_2
x_t8 l_t8 vssd vssd vddd vddd t8 sky130_fd_sc_hd__buf_2
x_t7 l_t7 vssd vssd vddd vddd t7 sky130_fd_sc_hd__buf_2
x_t6 l_t6 vssd vssd vddd vddd t6 sky130_fd_sc_hd__buf_2
x_t5 l_t5 vssd vssd vddd vddd t5 sky130_fd_sc_hd__buf_2
x_t4 l_t4 vssd vssd vddd vddd t4 sky130_fd_sc_hd__buf_2
x_t3 l_t3 vssd vssd vddd vddd t3 sky130_fd_sc_hd__buf_2
x_t2 l_t2 vssd vssd vddd vddd t2 sky130_fd_sc_hd__buf_2
x_t1 l_t1 vssd vssd vddd vddd t1 sky130_fd_sc_hd__buf_2
x_t0 l_t0 vssd vssd vddd vddd t0 sky130_fd_sc_hd__buf_2
x_b3 l_b3 vssd vssd vddd vddd b3 sky130_fd_sc_hd__buf_2
x_b2 l_b2 vssd vssd vddd vddd b2 sky130_fd_sc_hd__buf_2
x_b1 l_b1 vssd vssd vddd vddd b1 sky130_fd_sc_hd__buf_2
x_b0 l_b0 vssd vssd vddd vddd b0 sky130_fd_sc_hd__buf_2
.ends frontend
