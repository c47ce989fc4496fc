* Nansteer: 8-bit 200 MS/s current-steering transmit DAC

.subckt nansteer outp outn iref clk clkd
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3
+ avdd agnd vddl vssl vssb vsub pd

xcore outp_a outn_a iref clk_g clkd
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3
+ avdd vddl vssl vssb vsub vbc x xs ivlow core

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

* POWER-DOWN
* pd (vddl levels, high in power-down) parks the bias, holds the start-up and the vlow follower off
* and holds the clock buffer's input high. The block comes last here, so that the fixed mismatch
* sample (seed 1) of every other device is the one it was before power-down was added.
xpd pd clk clk_g iref vbc x xs ivlow avdd vssb vddl vssl pd_control
dpd_nw vsub avdd sky130_fd_pr__model__parasitic__diode_ps2nw area=40 pj=30
dpd_dn vsub vddl sky130_fd_pr__model__parasitic__diode_ps2dn area=60 pj=40
dpd_pb vssb avdd sky130_fd_pr__model__parasitic__diode_pw2dn area=10 pj=14
dpd_pl vssl vddl sky130_fd_pr__model__parasitic__diode_pw2dn area=15 pj=16
* pd runs 300 um from its pin to the control beside the bias, and clk_g 50 um on to the clock buffer
cw_pd pd vsub 30f
cw_clk_g clk_g vsub 10f

.ends nansteer
