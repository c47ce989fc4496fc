latch_driver block testbench
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* make netlists writes the cell netlist
.include ../../build/netlist/latch_driver.spice

* CORNER
* The slow corner is ss at -40 C and 1.62 V, the fast corner ff at 125 C and 1.98 V.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8 vlow_v=0.1
.csparam vsup={vsup}
.csparam vlow_v={vlow_v}

* SUPPLIES
Vvssl vssl 0 0
Vvlow vlow_src 0 {vlow_v}
Rvlow vlow_src vlow_mid 0.5
Lvlow vlow_mid vlow 1n
Cvlow vlow 0 50p
Vvddl vddl_src 0 {vsup}
Rvddl vddl_src vddl_mid 0.5
Lvddl vddl_mid vddl 1n
Cvddl vddl decap 200p
Rdecap decap 0 0.5
* the drivers' high rail, as vlow_buffer makes it
Rvhigh vddl vhigh 10
Cvhigh vhigh vlow 200p
Vvddd vddd 0 {vsup}
Vavdd avdd 0 1.8
Vsource switch_source 0 1.0
Vdrain switch_drain 0 0.4

* CLOCK AND DATA
* Data moves 0.5 ns after ck falls. The dip of d from 29 ns to 30 ns comes while ck is low and must not reach the outputs.
Vck ck_src 0 PULSE(0 {vsup} 1n 80p 80p 2.42n 5n)
Rck ck_src ck 100
Vdata data_in 0 PWL(0 0 4n 0 4.1n {vsup} 9n {vsup} 9.1n 0 14n 0 14.1n {vsup} 19n {vsup} 19.1n 0
+ 24n 0 24.1n {vsup} 29n {vsup} 29.1n 0 30n 0 30.1n {vsup} 34n {vsup} 34.1n 0)
Xdata data_in 0 0 vddd vddd d sky130_fd_sc_hd__buf_2
Cdata d 0 10f

* CELL AND SWITCH GATES
Xdut d ck gp gn vddl vssl vlow vhigh latch_driver
Xswitch_p switch_drain gp switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xswitch_n switch_drain gn switch_source avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwire_p gp 0 20f
Cwire_n gn 0 20f

.control
set num_threads=1
save all @m.xdut.xm15.msky130_fd_pr__pfet_01v8[id] @m.xdut.xm18.msky130_fd_pr__nfet_01v8[id]
tran 2p 37.5n

let v_mid = (vsup + vlow_v)/2
let v10 = vlow_v + 0.1*(vsup - vlow_v)
let v90 = vlow_v + 0.9*(vsup - vlow_v)
let ck_mid = vsup/2

* DELAY AND CROSSING
* At 6 ns d goes 0 to 1 (gp falls), at 11 ns 1 to 0 (gn falls).
meas tran t_ck_rise WHEN v(ck)=ck_mid RISE=2
meas tran t_cross_rise WHEN v(gp)=v(gn) CROSS=1 FROM=t_ck_rise
meas tran v_cross_rise FIND v(gp) AT=t_cross_rise
meas tran t_ck_fall WHEN v(ck)=ck_mid RISE=3
meas tran t_cross_fall WHEN v(gp)=v(gn) CROSS=1 FROM=t_ck_fall
meas tran v_cross_fall FIND v(gp) AT=t_cross_fall
let tpd_rise_ps = (t_cross_rise - t_ck_rise)*1e12
let tpd_fall_ps = (t_cross_fall - t_ck_fall)*1e12
let tpd_diff_ps = tpd_rise_ps - tpd_fall_ps
let v_cross = max(v_cross_rise, v_cross_fall)

* GATE EDGES
meas tran t_gp_fall_90 WHEN v(gp)=v90 FALL=1 FROM=t_ck_rise
meas tran t_gp_fall_10 WHEN v(gp)=v10 FALL=1 FROM=t_ck_rise
meas tran t_gn_rise_10 WHEN v(gn)=v10 RISE=1 FROM=t_ck_rise
meas tran t_gn_rise_90 WHEN v(gn)=v90 RISE=1 FROM=t_ck_rise
meas tran t_gn_fall_90 WHEN v(gn)=v90 FALL=1 FROM=t_ck_fall
meas tran t_gn_fall_10 WHEN v(gn)=v10 FALL=1 FROM=t_ck_fall
meas tran t_gp_rise_10 WHEN v(gp)=v10 RISE=1 FROM=t_ck_fall
meas tran t_gp_rise_90 WHEN v(gp)=v90 RISE=1 FROM=t_ck_fall
let gp_fall_ps = (t_gp_fall_10 - t_gp_fall_90)*1e12
let gn_fall_ps = (t_gn_fall_10 - t_gn_fall_90)*1e12
let gp_rise_ps = (t_gp_rise_90 - t_gp_rise_10)*1e12
let gn_rise_ps = (t_gn_rise_90 - t_gn_rise_10)*1e12

* SUPPLY CURRENTS
* Four whole periods with a transition on every rising edge.
meas tran i_vddl AVG i(Vvddl) FROM=5n TO=25n
meas tran i_vlow AVG i(Vvlow) FROM=5n TO=25n
let ivddl_ua = -i_vddl*1e6
let ivlow_sink_ua = i_vlow*1e6
let crowbar = abs(@m.xdut.xm15.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xm18.msky130_fd_pr__nfet_01v8[id])
meas tran q_crowbar INTEG crowbar FROM=5.9n TO=6.9n
let crowbar_fc = q_crowbar*1e15

* HOLD
* Every window lies in a low phase of ck, except the last one, which also spans the 31 ns edge where d is back at its held value.
let hold_limit = 0.1*(vsup - vlow_v)
meas tran gp_pp_1 PP v(gp) FROM=3.7n TO=5.95n
meas tran gn_pp_1 PP v(gn) FROM=3.7n TO=5.95n
meas tran gp_pp_2 PP v(gp) FROM=8.7n TO=10.95n
meas tran gn_pp_2 PP v(gn) FROM=8.7n TO=10.95n
meas tran gp_pp_3 PP v(gp) FROM=13.7n TO=15.95n
meas tran gn_pp_3 PP v(gn) FROM=13.7n TO=15.95n
meas tran gp_pp_4 PP v(gp) FROM=18.7n TO=20.95n
meas tran gn_pp_4 PP v(gn) FROM=18.7n TO=20.95n
meas tran gp_pp_5 PP v(gp) FROM=23.7n TO=25.95n
meas tran gn_pp_5 PP v(gn) FROM=23.7n TO=25.95n
meas tran gp_pp_6 PP v(gp) FROM=28.7n TO=35.95n
meas tran gn_pp_6 PP v(gn) FROM=28.7n TO=35.95n
let hold_pp = max(max(max(gp_pp_1, gn_pp_1), max(gp_pp_2, gn_pp_2)), max(max(gp_pp_3, gn_pp_3), max(gp_pp_4, gn_pp_4)))
let hold_pp = max(hold_pp, max(max(gp_pp_5, gn_pp_5), max(gp_pp_6, gn_pp_6)))
let hold_ok = hold_pp lt hold_limit

* LOGIC
* gp is low after an edge that latched d = 1.
meas tran gp_1 FIND v(gp) AT=5.9n
meas tran gp_2 FIND v(gp) AT=10.9n
meas tran gp_3 FIND v(gp) AT=15.9n
meas tran gp_4 FIND v(gp) AT=20.9n
meas tran gp_5 FIND v(gp) AT=25.9n
meas tran gp_6 FIND v(gp) AT=30.9n
meas tran gp_7 FIND v(gp) AT=35.9n
meas tran gp_8 FIND v(gp) AT=37.4n
meas tran gn_1 FIND v(gn) AT=5.9n
meas tran gn_8 FIND v(gn) AT=37.4n
let high_1 = (gp_1 gt v90) & (gn_1 lt v10)
let states = (gp_2 lt v10) & (gp_3 gt v90) & (gp_4 lt v10) & (gp_5 gt v90) & (gp_6 lt v10) & (gp_7 lt v10) & (gp_8 gt v90)
let logic_ok = high_1 & states & (gn_8 lt v10)

echo RESULTS
print tpd_rise_ps tpd_fall_ps tpd_diff_ps
print v_cross v_mid
print gp_fall_ps gn_fall_ps gp_rise_ps gn_rise_ps
print ivddl_ua ivlow_sink_ua crowbar_fc
print hold_pp hold_ok logic_ok
.endc
.end
