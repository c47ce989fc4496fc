* Code held at the kit buffers' inputs, for benches in which the decoder would not act

.param code=128
vcode code 0 {code}

* BITS
* Each bit is a step of the code node, so one DC source sets all 19 buffer inputs.
bt0 t0_s 0 v = v(code) > 15.5 ? vddd : 0
bt1 t1_s 0 v = v(code) > 31.5 ? vddd : 0
bt2 t2_s 0 v = v(code) > 47.5 ? vddd : 0
bt3 t3_s 0 v = v(code) > 63.5 ? vddd : 0
bt4 t4_s 0 v = v(code) > 79.5 ? vddd : 0
bt5 t5_s 0 v = v(code) > 95.5 ? vddd : 0
bt6 t6_s 0 v = v(code) > 111.5 ? vddd : 0
bt7 t7_s 0 v = v(code) > 127.5 ? vddd : 0
bt8 t8_s 0 v = v(code) > 143.5 ? vddd : 0
bt9 t9_s 0 v = v(code) > 159.5 ? vddd : 0
bt10 t10_s 0 v = v(code) > 175.5 ? vddd : 0
bt11 t11_s 0 v = v(code) > 191.5 ? vddd : 0
bt12 t12_s 0 v = v(code) > 207.5 ? vddd : 0
bt13 t13_s 0 v = v(code) > 223.5 ? vddd : 0
bt14 t14_s 0 v = v(code) > 239.5 ? vddd : 0
bb0 b0_s 0 v = vddd * (floor(v(code) + 0.25) - 2 * floor((v(code) + 0.25) / 2))
bb1 b1_s 0 v = vddd * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bb2 b2_s 0 v = vddd * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bb3 b3_s 0 v = vddd * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))

* BUFFERS
xbt0 t0_s vssd vssd vddd vddd t0 sky130_fd_sc_hd__buf_2
xbt1 t1_s vssd vssd vddd vddd t1 sky130_fd_sc_hd__buf_2
xbt2 t2_s vssd vssd vddd vddd t2 sky130_fd_sc_hd__buf_2
xbt3 t3_s vssd vssd vddd vddd t3 sky130_fd_sc_hd__buf_2
xbt4 t4_s vssd vssd vddd vddd t4 sky130_fd_sc_hd__buf_2
xbt5 t5_s vssd vssd vddd vddd t5 sky130_fd_sc_hd__buf_2
xbt6 t6_s vssd vssd vddd vddd t6 sky130_fd_sc_hd__buf_2
xbt7 t7_s vssd vssd vddd vddd t7 sky130_fd_sc_hd__buf_2
xbt8 t8_s vssd vssd vddd vddd t8 sky130_fd_sc_hd__buf_2
xbt9 t9_s vssd vssd vddd vddd t9 sky130_fd_sc_hd__buf_2
xbt10 t10_s vssd vssd vddd vddd t10 sky130_fd_sc_hd__buf_2
xbt11 t11_s vssd vssd vddd vddd t11 sky130_fd_sc_hd__buf_2
xbt12 t12_s vssd vssd vddd vddd t12 sky130_fd_sc_hd__buf_2
xbt13 t13_s vssd vssd vddd vddd t13 sky130_fd_sc_hd__buf_2
xbt14 t14_s vssd vssd vddd vddd t14 sky130_fd_sc_hd__buf_2
xbb0 b0_s vssd vssd vddd vddd b0 sky130_fd_sc_hd__buf_2
xbb1 b1_s vssd vssd vddd vddd b1 sky130_fd_sc_hd__buf_2
xbb2 b2_s vssd vssd vddd vddd b2 sky130_fd_sc_hd__buf_2
xbb3 b3_s vssd vssd vddd vddd b3 sky130_fd_sc_hd__buf_2
