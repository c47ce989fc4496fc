clock_buffer block testbench
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* make netlists writes the cell netlists
.include ../../build/netlist/clock_buffer.spice
.include ../../build/netlist/latch_driver.spice

* CORNER
* The slow corner is ss at -40 C and 1.62 V, the fast corner ff at 125 C and 1.98 V.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8 vlow_v=0.1
.csparam vsup={vsup}

* SUPPLIES
* The clock buffer and the latch drivers get separate vddl networks so their currents can be read apart.
Vvssl vssl 0 0
Vvddl vddl_src 0 {vsup}
Rvddl vddl_src vddl_mid 0.5
Lvddl vddl_mid vddl 1n
Cvddl vddl decap 200p
Rdecap decap 0 0.5
Vcells cells_src 0 {vsup}
Rcells cells_src cells_mid 0.5
Lcells cells_mid vddl_cells 1n
Ccells vddl_cells cells_decap 200p
Rcells_decap cells_decap 0 0.5
* the drivers' high rail, as vlow_buffer makes it
Rvhigh vddl_cells vhigh 10
Cvhigh vhigh vlow 200p
Vvlow vlow_src 0 {vlow_v}
Rvlow vlow_src vlow_mid 0.5
Lvlow vlow_mid vlow 1n
Cvlow vlow 0 50p
Vvddd vddd 0 {vsup}
Vavdd avdd 0 1.8
Vsource switch_source 0 1.0
Vdrain switch_drain 0 0.4

* CLOCK BUFFER
Vclk clk_in 0 PULSE(0 {vsup} 1n 100p 100p 2.4n 5n)
Xclk clk_in 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
Xdut clk ck clkd vddl vssl clock_buffer
* balanced tree as in the core, with the latches on its far end (ck_tree)
Cck_wire ck vddl 75f
Rck_wire ck ck_tree 20
Cck_tree ck_tree vddl 75f
Cclkd_load clkd 0 20f
* the decoder's clk pin from its flow, clkbuf_8 input and wire at slow
Cdecoder_clk clkd 0 9.4f

* LATCH DRIVERS
* Every cell toggles on every edge, to include the Miller charge of all write stacks on ck. Data moves while ck is low.
Vdata data_in 0 PWL(0 0 4n 0 4.1n {vsup} 9n {vsup} 9.1n 0 14n 0 14.1n {vsup} 19n {vsup} 19.1n 0)
Xdata_0 data_in 0 0 vddd vddd d_0 sky130_fd_sc_hd__buf_2
Xcell_0 d_0 ck_tree gp_0 gn_0 vddl_cells vssl vlow vhigh latch_driver
Xswitch_p_0 switch_drain gp_0 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xswitch_n_0 switch_drain gn_0 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwire_p_0 gp_0 0 20f
Cwire_n_0 gn_0 0 20f
Xdata_1 data_in 0 0 vddd vddd d_1 sky130_fd_sc_hd__buf_2
Xcell_1 d_1 ck_tree gp_1 gn_1 vddl_cells vssl vlow vhigh latch_driver
Xswitch_p_1 switch_drain gp_1 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xswitch_n_1 switch_drain gn_1 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwire_p_1 gp_1 0 20f
Cwire_n_1 gn_1 0 20f
Xdata_2 data_in 0 0 vddd vddd d_2 sky130_fd_sc_hd__buf_2
Xcell_2 d_2 ck_tree gp_2 gn_2 vddl_cells vssl vlow vhigh latch_driver
Xswitch_p_2 switch_drain gp_2 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xswitch_n_2 switch_drain gn_2 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwire_p_2 gp_2 0 20f
Cwire_n_2 gn_2 0 20f
Xdata_3 data_in 0 0 vddd vddd d_3 sky130_fd_sc_hd__buf_2
Xcell_3 d_3 ck_tree gp_3 gn_3 vddl_cells vssl vlow vhigh latch_driver
Xswitch_p_3 switch_drain gp_3 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xswitch_n_3 switch_drain gn_3 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwire_p_3 gp_3 0 20f
Cwire_n_3 gn_3 0 20f
Xdata_4 data_in 0 0 vddd vddd d_4 sky130_fd_sc_hd__buf_2
Xcell_4 d_4 ck_tree gp_4 gn_4 vddl_cells vssl vlow vhigh latch_driver
Xswitch_p_4 switch_drain gp_4 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xswitch_n_4 switch_drain gn_4 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwire_p_4 gp_4 0 20f
Cwire_n_4 gn_4 0 20f
Xdata_5 data_in 0 0 vddd vddd d_5 sky130_fd_sc_hd__buf_2
Xcell_5 d_5 ck_tree gp_5 gn_5 vddl_cells vssl vlow vhigh latch_driver
Xswitch_p_5 switch_drain gp_5 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xswitch_n_5 switch_drain gn_5 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwire_p_5 gp_5 0 20f
Cwire_n_5 gn_5 0 20f
Xdata_6 data_in 0 0 vddd vddd d_6 sky130_fd_sc_hd__buf_2
Xcell_6 d_6 ck_tree gp_6 gn_6 vddl_cells vssl vlow vhigh latch_driver
Xswitch_p_6 switch_drain gp_6 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xswitch_n_6 switch_drain gn_6 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwire_p_6 gp_6 0 20f
Cwire_n_6 gn_6 0 20f
Xdata_7 data_in 0 0 vddd vddd d_7 sky130_fd_sc_hd__buf_2
Xcell_7 d_7 ck_tree gp_7 gn_7 vddl_cells vssl vlow vhigh latch_driver
Xswitch_p_7 switch_drain gp_7 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xswitch_n_7 switch_drain gn_7 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwire_p_7 gp_7 0 20f
Cwire_n_7 gn_7 0 20f
Xdata_8 data_in 0 0 vddd vddd d_8 sky130_fd_sc_hd__buf_2
Xcell_8 d_8 ck_tree gp_8 gn_8 vddl_cells vssl vlow vhigh latch_driver
Xswitch_p_8 switch_drain gp_8 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xswitch_n_8 switch_drain gn_8 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwire_p_8 gp_8 0 20f
Cwire_n_8 gn_8 0 20f
Xdata_9 data_in 0 0 vddd vddd d_9 sky130_fd_sc_hd__buf_2
Xcell_9 d_9 ck_tree gp_9 gn_9 vddl_cells vssl vlow vhigh latch_driver
Xswitch_p_9 switch_drain gp_9 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xswitch_n_9 switch_drain gn_9 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwire_p_9 gp_9 0 20f
Cwire_n_9 gn_9 0 20f
Xdata_10 data_in 0 0 vddd vddd d_10 sky130_fd_sc_hd__buf_2
Xcell_10 d_10 ck_tree gp_10 gn_10 vddl_cells vssl vlow vhigh latch_driver
Xswitch_p_10 switch_drain gp_10 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xswitch_n_10 switch_drain gn_10 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwire_p_10 gp_10 0 20f
Cwire_n_10 gn_10 0 20f
Xdata_11 data_in 0 0 vddd vddd d_11 sky130_fd_sc_hd__buf_2
Xcell_11 d_11 ck_tree gp_11 gn_11 vddl_cells vssl vlow vhigh latch_driver
Xswitch_p_11 switch_drain gp_11 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xswitch_n_11 switch_drain gn_11 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwire_p_11 gp_11 0 20f
Cwire_n_11 gn_11 0 20f
Xdata_12 data_in 0 0 vddd vddd d_12 sky130_fd_sc_hd__buf_2
Xcell_12 d_12 ck_tree gp_12 gn_12 vddl_cells vssl vlow vhigh latch_driver
Xswitch_p_12 switch_drain gp_12 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xswitch_n_12 switch_drain gn_12 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwire_p_12 gp_12 0 20f
Cwire_n_12 gn_12 0 20f
Xdata_13 data_in 0 0 vddd vddd d_13 sky130_fd_sc_hd__buf_2
Xcell_13 d_13 ck_tree gp_13 gn_13 vddl_cells vssl vlow vhigh latch_driver
Xswitch_p_13 switch_drain gp_13 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xswitch_n_13 switch_drain gn_13 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwire_p_13 gp_13 0 20f
Cwire_n_13 gn_13 0 20f
Xdata_14 data_in 0 0 vddd vddd d_14 sky130_fd_sc_hd__buf_2
Xcell_14 d_14 ck_tree gp_14 gn_14 vddl_cells vssl vlow vhigh latch_driver
Xswitch_p_14 switch_drain gp_14 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xswitch_n_14 switch_drain gn_14 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwire_p_14 gp_14 0 20f
Cwire_n_14 gn_14 0 20f
Xdata_15 data_in 0 0 vddd vddd d_15 sky130_fd_sc_hd__buf_2
Xcell_15 d_15 ck_tree gp_15 gn_15 vddl_cells vssl vlow vhigh latch_driver
Xswitch_p_15 switch_drain gp_15 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xswitch_n_15 switch_drain gn_15 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwire_p_15 gp_15 0 20f
Cwire_n_15 gn_15 0 20f
Xdata_16 data_in 0 0 vddd vddd d_16 sky130_fd_sc_hd__buf_2
Xcell_16 d_16 ck_tree gp_16 gn_16 vddl_cells vssl vlow vhigh latch_driver
Xswitch_p_16 switch_drain gp_16 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xswitch_n_16 switch_drain gn_16 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwire_p_16 gp_16 0 20f
Cwire_n_16 gn_16 0 20f
Xdata_17 data_in 0 0 vddd vddd d_17 sky130_fd_sc_hd__buf_2
Xcell_17 d_17 ck_tree gp_17 gn_17 vddl_cells vssl vlow vhigh latch_driver
Xswitch_p_17 switch_drain gp_17 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xswitch_n_17 switch_drain gn_17 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwire_p_17 gp_17 0 20f
Cwire_n_17 gn_17 0 20f
Xdata_18 data_in 0 0 vddd vddd d_18 sky130_fd_sc_hd__buf_2
Xcell_18 d_18 ck_tree gp_18 gn_18 vddl_cells vssl vlow vhigh latch_driver
Xswitch_p_18 switch_drain gp_18 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xswitch_n_18 switch_drain gn_18 switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwire_p_18 gp_18 0 20f
Cwire_n_18 gn_18 0 20f

.control
set num_threads=1
tran 4p 22n

let mid = vsup/2
let low = 0.1*vsup
let high = 0.9*vsup

* DELAY
* ck is read at the latches, on ck_tree.
* Edge 3 (11 ns) latches d = 1, so gp_0 falls.
meas tran t_clk_rise WHEN v(clk)=mid RISE=3
meas tran t_ck_rise WHEN v(ck_tree)=mid RISE=3
meas tran t_clk_fall WHEN v(clk)=mid FALL=3
meas tran t_ck_fall WHEN v(ck_tree)=mid FALL=3
meas tran t_clkd_fall WHEN v(clkd)=mid FALL=3
meas tran t_ck_fall_10 WHEN v(ck_tree)=low FALL=3
meas tran t_cross WHEN v(gp_0)=v(gn_0) CROSS=1 FROM=t_ck_rise
let delay_rise_ps = (t_ck_rise - t_clk_rise)*1e12
let delay_fall_ps = (t_ck_fall - t_clk_fall)*1e12
let ck_to_clkd_fall_ps = (t_clkd_fall - t_ck_fall)*1e12
let ck_low_to_clkd_fall_ps = (t_clkd_fall - t_ck_fall_10)*1e12
let clkd_after_ck_ok = ck_to_clkd_fall_ps gt 0
let clk_to_gate_ps = (t_cross - t_clk_rise)*1e12

* EDGES
meas tran t_ck_rise_10 WHEN v(ck_tree)=low RISE=3
meas tran t_ck_rise_90 WHEN v(ck_tree)=high RISE=3
meas tran t_ck_fall_90 WHEN v(ck_tree)=high FALL=3
meas tran t_clkd_fall_90 WHEN v(clkd)=high FALL=3
meas tran t_clkd_fall_10 WHEN v(clkd)=low FALL=3
let ck_rise_ps = (t_ck_rise_90 - t_ck_rise_10)*1e12
let ck_fall_ps = (t_ck_fall_10 - t_ck_fall_90)*1e12
let clkd_fall_ps = (t_clkd_fall_10 - t_clkd_fall_90)*1e12

* SUPPLY CURRENTS
* Three whole periods at 200 MHz.
meas tran i_vddl AVG i(Vvddl) FROM=5n TO=20n
meas tran i_cells AVG i(Vcells) FROM=5n TO=20n
let ivddl_ua = -i_vddl*1e6
let ivddl_cells_ua = -i_cells*1e6

echo RESULTS
print delay_rise_ps delay_fall_ps
print ck_rise_ps ck_fall_ps
print ck_to_clkd_fall_ps ck_low_to_clkd_fall_ps clkd_after_ck_ok clkd_fall_ps
print clk_to_gate_ps
print ivddl_ua ivddl_cells_ua
.endc
.end
