* Nansteer headroom: saturation margins of the current cells at code 255, operating point

.include fixture.sp
.include iref_sink.sp
.include held_code.sp
.param code=255

* clock held high, so every latch passes the held code
vclk clk_s 0 {vddd}
xclkbuf clk_s vssd vssd vddd vddd clk sky130_fd_sc_hd__buf_4

* t14 is a unary cell on outp at code 255, at the highest output voltage of the code range
.control
set num_threads=1
op
let source_margin_mv = (@m.xdut.xcore.xarray.xms_t14.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcore.xarray.xms_t14.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
let cascode_margin_mv = (@m.xdut.xcore.xarray.xmc_t14.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcore.xarray.xmc_t14.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
let switch_margin_mv = (@m.xdut.xcore.xarray.xmp_t14.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcore.xarray.xmp_t14.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
let outp_v = v(outp)
let vlow_v = v(xdut.xcore.vlow)
print source_margin_mv cascode_margin_mv switch_margin_mv outp_v vlow_v
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
