v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VDDL TO VSSL} -40 -260 0 0 0.3 0.3 {}
T {400 pF pMOS gate cap, direct, for the switch-gate charge of a full-scale step} 40 -170 0 0 0.2 0.2 {}
T {400 pF behind 1.6 Ohm, sqrt(L/C) of the direct part: damps the 1 nH supply below Q = 2} 40 20 0 0 0.2 0.2 {}
T {1.6 Ohm in metal1} 40 110 0 0 0.2 0.2 {}
T {AVDD TO AGND} 660 -260 0 0 0.3 0.3 {}
T {60 pF direct} 740 -170 0 0 0.2 0.2 {}
T {120 pF behind 4 Ohm for the same damping} 740 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -170 0 0 {name=Cl1 L=20 W=20 nf=1 mult=133 model=pfet_01v8 spiceprefix=X ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -170 0 0 {name=l1 lab=vssl}
C {lab_pin.sym} 20 -200 0 0 {name=l2 lab=vddl}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=vddl}
C {lab_pin.sym} 20 -140 0 0 {name=l4 lab=vddl}
C {sky130_fd_pr/pfet_01v8.sym} 0 20 0 0 {name=Cl2 L=20 W=20 nf=1 mult=133 model=pfet_01v8 spiceprefix=X ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 20 0 0 {name=l5 lab=gl}
C {lab_pin.sym} 20 -10 0 0 {name=l6 lab=vddl}
C {lab_pin.sym} 20 20 0 0 {name=l7 lab=vddl}
C {lab_pin.sym} 20 50 0 0 {name=l8 lab=vddl}
C {sky130_fd_pr/res_generic_m1.sym} 0 140 0 0 {name=Rl W=10 L=128 model=res_generic_m1 mult=1}
C {lab_pin.sym} 0 110 0 0 {name=l9 lab=gl}
C {lab_pin.sym} 0 170 0 0 {name=l10 lab=vssl}
C {sky130_fd_pr/pfet_01v8.sym} 700 -170 0 0 {name=Ca1 L=20 W=20 nf=1 mult=20 model=pfet_01v8 spiceprefix=X ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 -170 0 0 {name=l11 lab=agnd}
C {lab_pin.sym} 720 -200 0 0 {name=l12 lab=avdd}
C {lab_pin.sym} 720 -170 0 0 {name=l13 lab=avdd}
C {lab_pin.sym} 720 -140 0 0 {name=l14 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 20 0 0 {name=Ca2 L=20 W=20 nf=1 mult=40 model=pfet_01v8 spiceprefix=X ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 20 0 0 {name=l15 lab=ga}
C {lab_pin.sym} 720 -10 0 0 {name=l16 lab=avdd}
C {lab_pin.sym} 720 20 0 0 {name=l17 lab=avdd}
C {lab_pin.sym} 720 50 0 0 {name=l18 lab=avdd}
C {sky130_fd_pr/res_generic_m1.sym} 700 140 0 0 {name=Ra W=10 L=320 model=res_generic_m1 mult=1}
C {lab_pin.sym} 700 110 0 0 {name=l19 lab=ga}
C {lab_pin.sym} 700 170 0 0 {name=l20 lab=agnd}
C {iopin.sym} -300 -320 0 0 {name=p1 lab=vddl}
C {iopin.sym} -300 -290 0 0 {name=p2 lab=vssl}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=avdd}
C {iopin.sym} -300 -230 0 0 {name=p4 lab=agnd}
