* Nansteer: 8-bit 200 MS/s current-steering transmit DAC

.subckt nansteer outp outn iref clk clkd
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3
+ avdd agnd vddl vssl vssb vsub

xcore outp_a outn_a iref clk clkd
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3
+ avdd vddl vssl vssb vsub core

* OUTPUT BUSES
* 2 ohm of wide metal from the array to the loads; the function bench reads the cell currents across them
rw_outp outp_a outp 2
rw_outn outn_a outn 2

* LOAD
xload outp outn agnd avdd load
dload_nw vsub avdd sky130_fd_pr__model__parasitic__diode_ps2nw area=900 pj=120

* DECAP
xdecap vddl vssl avdd agnd decap
ddecap_nl vsub vddl sky130_fd_pr__model__parasitic__diode_ps2nw area=108000 pj=1320
ddecap_na vsub avdd sky130_fd_pr__model__parasitic__diode_ps2nw area=25000 pj=640

.ends nansteer
