v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -340 -120 0 0 0.3 0.3 {}
C {ipin.sym} -300 -60 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -20 0 0 {name=p2 lab=ck}
C {opin.sym} -260 20 0 0 {name=p3 lab=gp}
C {opin.sym} -260 60 0 0 {name=p4 lab=gn}
C {iopin.sym} -260 100 0 0 {name=p5 lab=vddl}
C {iopin.sym} -260 140 0 0 {name=p6 lab=vssl}
C {iopin.sym} -260 180 0 0 {name=p7 lab=vlow}
C {iopin.sym} -260 220 0 0 {name=p8 lab=vhigh}

T {SWITCH-GATE SWING} 2200 -120 0 0 0.3 0.3 {}
T {Low level vlow: 0.106, 0.116 and 0.097 V at tt, slow and fast (code 255). The vlow_buffer replica sets it so that the on switch leaves the cascode its 50 mV above Vdsat at slow, hot or cold.} 2200 -90 0 0 0.2 0.2 {}
T {High level vhigh: 1.799, 1.619 and 1.979 V, vddl less the drop on 10 Ohm, 1.8 mV on average with codes 0 and 255 alternating at tt. It is not lowered, since the switch sources sit at 0.98, 1.11 and 0.84 V, and a follower below vddl left the off gate only 0.15 V above them at tt.} 2200 -60 0 0 0.2 0.2 {}

T {DATA INVERTER} -40 -120 0 0 0.3 0.3 {}
T {Every pMOS has L 0.18 and 1.2 times its old width at L 0.15, the same W/L: at ff and 125 C an off pfet_01v8 leaks 224 nA per um at L 0.15 and 8 nA at L 0.18, and in power-down each cell holds four pMOS off, 0.93 uA a cell at L 0.15} -40 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {small, db settles while ck is low} 60 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=d}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vddl}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vddl}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=db}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0}
T {minimum width, not timing critical} 60 180 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=d}
C {lab_pin.sym} 20 170 0 1 {name=l6 lab=db}
C {lab_pin.sym} 20 200 0 1 {name=l7 lab=vssl}
C {lab_pin.sym} 20 230 0 1 {name=l8 lab=vssl}

T {CROSS-COUPLED LATCH} 360 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 L=0.18 W=1.44 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.4176 as=0.4176 pd=3.46 ps=3.46 nrd=0.2014 nrs=0.2014 sa=0 sb=0 sd=0}
T {wide for quick regeneration and small timing mismatch, M7 and M8 still win at ss -40 C} 460 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=qb}
C {lab_pin.sym} 420 -30 0 1 {name=l10 lab=vddl}
C {lab_pin.sym} 420 0 0 1 {name=l11 lab=vddl}
C {lab_pin.sym} 420 30 0 1 {name=l12 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0}
T {minimum width, fights the write least} 460 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 200 0 0 {name=l13 lab=qb}
C {lab_pin.sym} 420 170 0 1 {name=l14 lab=q}
C {lab_pin.sym} 420 200 0 1 {name=l15 lab=vssl}
C {lab_pin.sym} 420 230 0 1 {name=l16 lab=vssl}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M5 L=0.18 W=1.44 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.4176 as=0.4176 pd=3.46 ps=3.46 nrd=0.2014 nrs=0.2014 sa=0 sb=0 sd=0}
T {matches M3} 860 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=q}
C {lab_pin.sym} 820 -30 0 1 {name=l18 lab=vddl}
C {lab_pin.sym} 820 0 0 1 {name=l19 lab=vddl}
C {lab_pin.sym} 820 30 0 1 {name=l20 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0}
T {matches M4} 860 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 200 0 0 {name=l21 lab=q}
C {lab_pin.sym} 820 170 0 1 {name=l22 lab=qb}
C {lab_pin.sym} 820 200 0 1 {name=l23 lab=vssl}
C {lab_pin.sym} 820 230 0 1 {name=l24 lab=vssl}

T {CLOCKED WRITE STACKS} 360 320 0 0 0.3 0.3 {}
T {The clock device sits on top and the data device below, so the tail node is already set when ck rises and the delay does not depend on data.} 360 340 0 0 0.2 0.2 {}
T {M7 and M9 have their p-wells on the tail nodes, because every nMOS sits in deep n-well with its p-well on its own source.} 360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 440 0 0 {name=M7 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0}
T {with M8 overpowers M3, halves the mismatch skew of 1 um devices, 3 um of gate per cell on ck} 460 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 440 0 0 {name=l25 lab=ck}
C {lab_pin.sym} 420 410 0 1 {name=l26 lab=q}
C {lab_pin.sym} 420 440 0 1 {name=l27 lab=q_tail}
C {lab_pin.sym} 420 470 0 1 {name=l28 lab=q_tail}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0}
T {same as M7 for an even pull-down} 460 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 600 0 0 {name=l29 lab=db}
C {lab_pin.sym} 420 570 0 1 {name=l30 lab=q_tail}
C {lab_pin.sym} 420 600 0 1 {name=l31 lab=vssl}
C {lab_pin.sym} 420 630 0 1 {name=l32 lab=vssl}
C {sky130_fd_pr/nfet_01v8.sym} 800 440 0 0 {name=M9 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0}
T {matches M7} 860 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 440 0 0 {name=l33 lab=ck}
C {lab_pin.sym} 820 410 0 1 {name=l34 lab=qb}
C {lab_pin.sym} 820 440 0 1 {name=l35 lab=qb_tail}
C {lab_pin.sym} 820 470 0 1 {name=l36 lab=qb_tail}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0}
T {matches M8} 860 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 600 0 0 {name=l37 lab=d}
C {lab_pin.sym} 820 570 0 1 {name=l38 lab=qb_tail}
C {lab_pin.sym} 820 600 0 1 {name=l39 lab=vssl}
C {lab_pin.sym} 820 630 0 1 {name=l40 lab=vssl}

T {GP DRIVER} 1160 -120 0 0 0.3 0.3 {}
T {gp is buffered from qb, the node that the stack pulls down when d = 1. The falling gate therefore always takes the fast path.} 1160 -100 0 0 0.2 0.2 {}
T {Pre-drivers and drivers run between vhigh and vlow, whose decaps tie them to each other and to avdd. The gate charge of a step then stays on chip instead of crossing from vddl to agnd through the supply leads.} 1160 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M11 L=0.18 W=1.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0.1611 nrs=0.1611 sa=0 sb=0 sd=0}
T {fast rise turns M16 on early} 1260 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 0 0 0 {name=l41 lab=qb}
C {lab_pin.sym} 1220 -30 0 1 {name=l42 lab=vhigh}
C {lab_pin.sym} 1220 0 0 1 {name=l43 lab=vddl}
C {lab_pin.sym} 1220 30 0 1 {name=l44 lab=gp_pre}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M12 L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.387 nrs=0.387 sa=0 sb=0 sd=0}
T {half of M11, slower fall delays the rising gate} 1260 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 200 0 0 {name=l45 lab=qb}
C {lab_pin.sym} 1220 170 0 1 {name=l46 lab=gp_pre}
C {lab_pin.sym} 1220 200 0 1 {name=l47 lab=vlow}
C {lab_pin.sym} 1220 230 0 1 {name=l48 lab=vlow}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M15 L=0.18 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0}
T {weak pull-up, 180 to 360 ps rise over corners from a pre-driver low of vlow (measured at L 0.15), small crowbar} 1760 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 0 0 0 {name=l49 lab=gp_pre}
C {lab_pin.sym} 1720 -30 0 1 {name=l50 lab=vhigh}
C {lab_pin.sym} 1720 0 0 1 {name=l51 lab=vddl}
C {lab_pin.sym} 1720 30 0 1 {name=l52 lab=gp}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=M16 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0}
T {strong pull-down to vlow, 55 to 65 ps fall over corners (measured with the pMOS at L 0.15), sets the low crossing} 1760 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 200 0 0 {name=l53 lab=gp_pre}
C {lab_pin.sym} 1720 170 0 1 {name=l54 lab=gp}
C {lab_pin.sym} 1720 200 0 1 {name=l55 lab=vlow}
C {lab_pin.sym} 1720 230 0 1 {name=l56 lab=vlow}

T {GN DRIVER} 1160 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 440 0 0 {name=M13 L=0.18 W=1.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0.1611 nrs=0.1611 sa=0 sb=0 sd=0}
T {matches M11} 1260 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 440 0 0 {name=l57 lab=q}
C {lab_pin.sym} 1220 410 0 1 {name=l58 lab=vhigh}
C {lab_pin.sym} 1220 440 0 1 {name=l59 lab=vddl}
C {lab_pin.sym} 1220 470 0 1 {name=l60 lab=gn_pre}
C {sky130_fd_pr/nfet_01v8.sym} 1200 640 0 0 {name=M14 L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.387 nrs=0.387 sa=0 sb=0 sd=0}
T {matches M12} 1260 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 640 0 0 {name=l61 lab=q}
C {lab_pin.sym} 1220 610 0 1 {name=l62 lab=gn_pre}
C {lab_pin.sym} 1220 640 0 1 {name=l63 lab=vlow}
C {lab_pin.sym} 1220 670 0 1 {name=l64 lab=vlow}
C {sky130_fd_pr/pfet_01v8.sym} 1700 440 0 0 {name=M17 L=0.18 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208 sa=0 sb=0 sd=0}
T {matches M15} 1760 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 440 0 0 {name=l65 lab=gn_pre}
C {lab_pin.sym} 1720 410 0 1 {name=l66 lab=vhigh}
C {lab_pin.sym} 1720 440 0 1 {name=l67 lab=vddl}
C {lab_pin.sym} 1720 470 0 1 {name=l68 lab=gn}
C {sky130_fd_pr/nfet_01v8.sym} 1700 640 0 0 {name=M18 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0}
T {matches M16, p-well on vlow} 1760 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 640 0 0 {name=l69 lab=gn_pre}
C {lab_pin.sym} 1720 610 0 1 {name=l70 lab=gn}
C {lab_pin.sym} 1720 640 0 1 {name=l71 lab=vlow}
C {lab_pin.sym} 1720 670 0 1 {name=l72 lab=vlow}
