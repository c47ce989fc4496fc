* Nansteer core: bias, vlow buffer, clock buffer, 19 latch drivers and the current-cell array
* vbc, the start-up's x and xs and the vlow reference ivlow are pins for the power-down control

.subckt core outp outn iref clk clkd
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3
+ avdd vddl vssl vssb vsub vbc x xs ivlow

* BIAS
* iref is sunk from vbp, the gate line of every current source.
xbias iref vbc ivlow avdd vssb x xs bias
dbias_nw vsub avdd sky130_fd_pr__model__parasitic__diode_ps2nw area=2600 pj=210
dbias_dn vsub avdd sky130_fd_pr__model__parasitic__diode_ps2dn area=160 pj=52
dbias_pw vssb avdd sky130_fd_pr__model__parasitic__diode_pw2dn area=90 pj=42
* vbp and vbc run 300 um to the array over the avdd n-well
cw_vbp iref avdd 60f
cw_vbc vbc avdd 60f
cw_ivlow ivlow avdd 30f

* VLOW BUFFER
xvlow ivlow vlow vddl vssl avdd vhigh vlow_buffer
dvlow_nw vsub avdd sky130_fd_pr__model__parasitic__diode_ps2nw area=28000 pj=680
dvlow_rw vsub vddl sky130_fd_pr__model__parasitic__diode_ps2nw area=1160 pj=150
dvlow_dn vsub vddl sky130_fd_pr__model__parasitic__diode_ps2dn area=900 pj=120
* The replica's p-well on the internal node vr (about 5 fF) is left out, since this level can't reach it.
dvlow_pf vlow vddl sky130_fd_pr__model__parasitic__diode_pw2dn area=320 pj=78
dvlow_pc vssl vddl sky130_fd_pr__model__parasitic__diode_pw2dn area=260 pj=64
* vhigh to vlow decap: 60 units in one p-well on vlow, in the drivers' deep n-well
dvlow_hp vlow vddl sky130_fd_pr__model__parasitic__diode_pw2dn area=27000 pj=660
dvlow_hd vsub vddl sky130_fd_pr__model__parasitic__diode_ps2dn area=30000 pj=700
* vlow and vhigh run along the 19 drivers
cw_vlow vlow avdd 80f
cw_vhigh vhigh avdd 80f

* CLOCK BUFFER
xclock clk ck clkd vddl vssl clock_buffer
dclock_nw vsub vddl sky130_fd_pr__model__parasitic__diode_ps2nw area=60 pj=40
dclock_dn vsub vddl sky130_fd_pr__model__parasitic__diode_ps2dn area=120 pj=50
dclock_pw vssl vddl sky130_fd_pr__model__parasitic__diode_pw2dn area=40 pj=30
* balanced tree to the 19 latches over their deep n-well, then clkd out to the decoder
cw_ck ck vddl 75f
rw_ck ck ck_tree 20
cw_ck_tree ck_tree vddl 75f
cw_clkd clkd vsub 20f

* LATCH DRIVERS
* Wells of the 19 cells together: pMOS n-wells and deep n-well on vddl, latch p-wells on vssl,
* pre-driver and driver p-wells on vlow.
dlatch_nw vsub vddl sky130_fd_pr__model__parasitic__diode_ps2nw area=570 pj=760
dlatch_dn vsub vddl sky130_fd_pr__model__parasitic__diode_ps2dn area=1400 pj=1000
dlatch_pl vssl vddl sky130_fd_pr__model__parasitic__diode_pw2dn area=250 pj=420
dlatch_pd vlow vddl sky130_fd_pr__model__parasitic__diode_pw2dn area=190 pj=340
* latch inputs come in from the decoder's buffers over the substrate
xl_b0 b0 ck_tree gp_b0 gn_b0 vddl vssl vlow vhigh latch_driver
xl_b1 b1 ck_tree gp_b1 gn_b1 vddl vssl vlow vhigh latch_driver
xl_b2 b2 ck_tree gp_b2 gn_b2 vddl vssl vlow vhigh latch_driver
xl_b3 b3 ck_tree gp_b3 gn_b3 vddl vssl vlow vhigh latch_driver
xl_t0 t0 ck_tree gp_t0 gn_t0 vddl vssl vlow vhigh latch_driver
xl_t1 t1 ck_tree gp_t1 gn_t1 vddl vssl vlow vhigh latch_driver
xl_t2 t2 ck_tree gp_t2 gn_t2 vddl vssl vlow vhigh latch_driver
xl_t3 t3 ck_tree gp_t3 gn_t3 vddl vssl vlow vhigh latch_driver
xl_t4 t4 ck_tree gp_t4 gn_t4 vddl vssl vlow vhigh latch_driver
xl_t5 t5 ck_tree gp_t5 gn_t5 vddl vssl vlow vhigh latch_driver
xl_t6 t6 ck_tree gp_t6 gn_t6 vddl vssl vlow vhigh latch_driver
xl_t7 t7 ck_tree gp_t7 gn_t7 vddl vssl vlow vhigh latch_driver
xl_t8 t8 ck_tree gp_t8 gn_t8 vddl vssl vlow vhigh latch_driver
xl_t9 t9 ck_tree gp_t9 gn_t9 vddl vssl vlow vhigh latch_driver
xl_t10 t10 ck_tree gp_t10 gn_t10 vddl vssl vlow vhigh latch_driver
xl_t11 t11 ck_tree gp_t11 gn_t11 vddl vssl vlow vhigh latch_driver
xl_t12 t12 ck_tree gp_t12 gn_t12 vddl vssl vlow vhigh latch_driver
xl_t13 t13 ck_tree gp_t13 gn_t13 vddl vssl vlow vhigh latch_driver
xl_t14 t14 ck_tree gp_t14 gn_t14 vddl vssl vlow vhigh latch_driver

* ARRAY
xarray outp outn iref vbc
+ gp_b0 gp_b1 gp_b2 gp_b3 gp_t0 gp_t1 gp_t2 gp_t3 gp_t4 gp_t5 gp_t6 gp_t7 gp_t8 gp_t9 gp_t10 gp_t11 gp_t12 gp_t13 gp_t14
+ gn_b0 gn_b1 gn_b2 gn_b3 gn_t0 gn_t1 gn_t2 gn_t3 gn_t4 gn_t5 gn_t6 gn_t7 gn_t8 gn_t9 gn_t10 gn_t11 gn_t12 gn_t13 gn_t14
+ avdd vsub array
* The drawn array's own wiring comes with its extracted netlist. Magic extracts no well junction,
* so the n-well diode stays here at the drawn n-well, 191.8 x 111.7 um. The extracted netlist also
* holds the well's area capacitance to vsub (2.25 pF), so extracted runs count the well twice, on
* the side of more substrate coupling; the schematic array has only the diode.
darray_nw vsub avdd sky130_fd_pr__model__parasitic__diode_ps2nw area=21424 pj=607
* Driver to switch gates, 60 um each over the array n-well. These wires lie outside the drawn
* array, between the latch drivers and its gate pins, and stay estimates until the core is drawn.
cw_gp_b0 gp_b0 avdd 12f
cw_gn_b0 gn_b0 avdd 12f
cw_gp_b1 gp_b1 avdd 12f
cw_gn_b1 gn_b1 avdd 12f
cw_gp_b2 gp_b2 avdd 12f
cw_gn_b2 gn_b2 avdd 12f
cw_gp_b3 gp_b3 avdd 12f
cw_gn_b3 gn_b3 avdd 12f
cw_gp_t0 gp_t0 avdd 12f
cw_gn_t0 gn_t0 avdd 12f
cw_gp_t1 gp_t1 avdd 12f
cw_gn_t1 gn_t1 avdd 12f
cw_gp_t2 gp_t2 avdd 12f
cw_gn_t2 gn_t2 avdd 12f
cw_gp_t3 gp_t3 avdd 12f
cw_gn_t3 gn_t3 avdd 12f
cw_gp_t4 gp_t4 avdd 12f
cw_gn_t4 gn_t4 avdd 12f
cw_gp_t5 gp_t5 avdd 12f
cw_gn_t5 gn_t5 avdd 12f
cw_gp_t6 gp_t6 avdd 12f
cw_gn_t6 gn_t6 avdd 12f
cw_gp_t7 gp_t7 avdd 12f
cw_gn_t7 gn_t7 avdd 12f
cw_gp_t8 gp_t8 avdd 12f
cw_gn_t8 gn_t8 avdd 12f
cw_gp_t9 gp_t9 avdd 12f
cw_gn_t9 gn_t9 avdd 12f
cw_gp_t10 gp_t10 avdd 12f
cw_gn_t10 gn_t10 avdd 12f
cw_gp_t11 gp_t11 avdd 12f
cw_gn_t11 gn_t11 avdd 12f
cw_gp_t12 gp_t12 avdd 12f
cw_gn_t12 gn_t12 avdd 12f
cw_gp_t13 gp_t13 avdd 12f
cw_gn_t13 gn_t13 avdd 12f
cw_gp_t14 gp_t14 avdd 12f
cw_gn_t14 gn_t14 avdd 12f

.ends core
