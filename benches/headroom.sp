* Nansteer headroom: saturation margins of the current cells at code 255, and the full scale, from
* operating points

.include fixture.sp
.include iref_sink.sp
.include held_code.sp
.param code=255

* clock held high, so every latch passes the held code
vclk clk_s 0 {vddd}
xclkbuf clk_s vssd vssd vddd vddd clk sky130_fd_sc_hd__buf_4

* PROBE DEVICES
.include ../build/netlist/array_sizes.spice
* Copies of a quarter source of cell t14, one finger of its cascode and its on switch, outside the
* converter. The second operating point sets their terminals to the voltages read from the array's
* labelled nets, so that their Vdsat is that of the drawn devices; device probes inside the array
* don't survive extraction.
vps_d ps_d 0 0
xprobe_source ps_d iref avdd avdd sky130_fd_pr__pfet_01v8 W={quarter_source_w} L={source_l}
+ ad={quarter_source_w * 0.29} as={quarter_source_w * 0.29} pd={2 * (quarter_source_w + 0.29)} ps={2 * (quarter_source_w + 0.29)}
vpc_g pc_g 0 0
vpc_s pc_s 0 0
vpc_d pc_d 0 0
xprobe_cascode pc_d pc_g pc_s avdd sky130_fd_pr__pfet_01v8_lvt W={cascode_finger_w} L={cascode_l}
+ ad={cascode_finger_w * 0.29} as={cascode_finger_w * 0.29} pd={2 * (cascode_finger_w + 0.29)} ps={2 * (cascode_finger_w + 0.29)}
vpw_g pw_g 0 0
vpw_s pw_s 0 0
xprobe_switch outp_probe pw_g pw_s avdd sky130_fd_pr__pfet_01v8_lvt W={switch_w} L={switch_l}
+ ad={switch_w * 0.29} as={switch_w * 0.29} pd={2 * (switch_w + 0.29)} ps={2 * (switch_w + 0.29)}
vpw_d outp_probe 0 0
* The same switch with its drain at 0.50 V, the top of the output range at any corner
xprobe_top top_probe pw_g pw_s avdd sky130_fd_pr__pfet_01v8_lvt W={switch_w} L={switch_l}
+ ad={switch_w * 0.29} as={switch_w * 0.29} pd={2 * (switch_w + 0.29)} ps={2 * (switch_w + 0.29)}
vpt_d top_probe 0 0.5

* SAVED NODES
.save v(avdd) v(iref) v(outp) v(xdut.outp_a) v(xdut.vbc) v(xdut.xcore.vlow) v(xdut.xcore.vhigh) v(xdut.xcore.gp_t14)
.save v(xdut.xcore.xarray.a_t14) v(xdut.xcore.xarray.s_t14) v(outn) v(xdut.outn_a)

* t14 is a unary cell on outp at code 255, at the highest output voltage of the code range
.control
set num_threads=1
op
alter vps_d dc = v(xdut.xcore.xarray.a_t14)
alter vpc_g dc = v(xdut.vbc)
alter vpc_s dc = v(xdut.xcore.xarray.a_t14)
alter vpc_d dc = v(xdut.xcore.xarray.s_t14)
alter vpw_g dc = v(xdut.xcore.gp_t14)
alter vpw_s dc = v(xdut.xcore.xarray.s_t14)
alter vpw_d dc = v(xdut.outp_a)

* The converter's solution is the same in both operating points.
op
let source_vds = v(avdd) - v(xdut.xcore.xarray.a_t14)
let cascode_vds = v(xdut.xcore.xarray.a_t14) - v(xdut.xcore.xarray.s_t14)
let switch_vds = v(xdut.xcore.xarray.s_t14) - v(xdut.outp_a)
let outp_v = v(outp)
let vlow_v = v(xdut.xcore.vlow)
let vhigh_v = v(xdut.xcore.vhigh)
let switch_source_v = v(xdut.xcore.xarray.s_t14)
let source_margin_mv = (source_vds - @m.xprobe_source.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
let cascode_margin_mv = (cascode_vds - @m.xprobe_cascode.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
let switch_margin_mv = (switch_vds - @m.xprobe_switch.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
let switch_top_margin_mv = (v(xdut.xcore.xarray.s_t14) - 0.5 - @m.xprobe_top.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
print source_margin_mv cascode_margin_mv switch_margin_mv switch_top_margin_mv outp_v vlow_v vhigh_v switch_source_v

* FULL SCALE
* the output currents through the 2 ohm buses at code 255 and at code 0, as the function bench
* takes them from its settled samples
let top_diff = (v(xdut.outp_a) - v(outp) - v(xdut.outn_a) + v(outn)) / 2
* a variable carries it into the next operating point's plot
set top_value = $&top_diff
alter vcode dc = 0
op
let bottom_diff = (v(xdut.outp_a) - v(outp) - v(xdut.outn_a) + v(outn)) / 2
let full_scale_ma = ($top_value - bottom_diff) / 2 * 1000
print full_scale_ma
shell sh $ROOT/tools/cpu_seconds.sh
rusage totiter traniter tranpoints
.endc
.end
