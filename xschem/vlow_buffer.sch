v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REPLICA} -40 -260 0 0 0.3 0.3 {}
T {diode at the follower's density, 1/32 of Mf} 40 -170 0 0 0.2 0.2 {}
T {two 1.6 kOhm units in series: 31.4 uA sets vr = vlow = 0.10 V. Each 50 mV off vlow gives the cascode only about 40 mV, since the switch body sits on avdd} 40 40 0 0 0.2 0.2 {}
T {FOLLOWER} 360 -260 0 0 0.3 0.3 {}
T {nMOS follower, wide for gm near 20 mS: sinks the gate charge that the drivers dump, down to 0.15 V} 440 -170 0 0 0.2 0.2 {}
T {sixteen of the same units in parallel, Rr / 32: 1.0 mA standing, 3 x the charge current of codes 0 and 255 alternating} 440 40 0 0 0.2 0.2 {}
T {DECAPS} 1200 -260 0 0 0.3 0.3 {}
T {1.6 pF holds the follower gate against vddl through Cgd} 1280 -170 0 0 0.2 0.2 {}
T {200 pF from vlow to avdd: a full-scale step dumps 1.7 pC of switch-gate charge, 8 mV} 1280 -20 0 0 0.2 0.2 {}
T {resistor bodies over an n-well on vddl; units repeated, since the kit's res_high_po drops mult} 40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -170 0 0 {name=Mr L=0.5 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -170 0 0 {name=l1 lab=ivlow}
C {lab_pin.sym} 20 -200 0 0 {name=l2 lab=ivlow}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=vr}
C {lab_pin.sym} 20 -140 0 0 {name=l4 lab=vr}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -20 0 0 {name=Rr1 L=26.85 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -50 0 0 {name=lr0a lab=vr}
C {lab_pin.sym} 0 10 0 0 {name=lr0b lab=vr1}
C {lab_pin.sym} -20 -20 0 0 {name=lr0c lab=vddl}
C {sky130_fd_pr/res_high_po_5p73.sym} 60 -20 0 0 {name=Rr2 L=26.85 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 60 -50 0 0 {name=lr1a lab=vr1}
C {lab_pin.sym} 60 10 0 0 {name=lr1b lab=vssl}
C {lab_pin.sym} 40 -20 0 0 {name=lr1c lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 400 -170 0 0 {name=Mf L=0.5 W=256 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=74.24 as=74.24 pd=512.58 ps=512.58 nrd=0.0011 nrs=0.0011 sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -170 0 0 {name=l8 lab=ivlow}
C {lab_pin.sym} 420 -200 0 0 {name=l9 lab=vddl}
C {lab_pin.sym} 420 -170 0 0 {name=l10 lab=vlow}
C {lab_pin.sym} 420 -140 0 0 {name=l11 lab=vlow}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 -20 0 0 {name=Rs1 L=26.85 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -50 0 0 {name=ls0a lab=vlow}
C {lab_pin.sym} 400 10 0 0 {name=ls0b lab=vssl}
C {lab_pin.sym} 380 -20 0 0 {name=ls0c lab=vddl}
C {sky130_fd_pr/res_high_po_5p73.sym} 460 -20 0 0 {name=Rs2 L=26.85 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 460 -50 0 0 {name=ls1a lab=vlow}
C {lab_pin.sym} 460 10 0 0 {name=ls1b lab=vssl}
C {lab_pin.sym} 440 -20 0 0 {name=ls1c lab=vddl}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 -20 0 0 {name=Rs3 L=26.85 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -50 0 0 {name=ls2a lab=vlow}
C {lab_pin.sym} 520 10 0 0 {name=ls2b lab=vssl}
C {lab_pin.sym} 500 -20 0 0 {name=ls2c lab=vddl}
C {sky130_fd_pr/res_high_po_5p73.sym} 580 -20 0 0 {name=Rs4 L=26.85 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 580 -50 0 0 {name=ls3a lab=vlow}
C {lab_pin.sym} 580 10 0 0 {name=ls3b lab=vssl}
C {lab_pin.sym} 560 -20 0 0 {name=ls3c lab=vddl}
C {sky130_fd_pr/res_high_po_5p73.sym} 640 -20 0 0 {name=Rs5 L=26.85 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 640 -50 0 0 {name=ls4a lab=vlow}
C {lab_pin.sym} 640 10 0 0 {name=ls4b lab=vssl}
C {lab_pin.sym} 620 -20 0 0 {name=ls4c lab=vddl}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 -20 0 0 {name=Rs6 L=26.85 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -50 0 0 {name=ls5a lab=vlow}
C {lab_pin.sym} 700 10 0 0 {name=ls5b lab=vssl}
C {lab_pin.sym} 680 -20 0 0 {name=ls5c lab=vddl}
C {sky130_fd_pr/res_high_po_5p73.sym} 760 -20 0 0 {name=Rs7 L=26.85 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 760 -50 0 0 {name=ls6a lab=vlow}
C {lab_pin.sym} 760 10 0 0 {name=ls6b lab=vssl}
C {lab_pin.sym} 740 -20 0 0 {name=ls6c lab=vddl}
C {sky130_fd_pr/res_high_po_5p73.sym} 820 -20 0 0 {name=Rs8 L=26.85 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 820 -50 0 0 {name=ls7a lab=vlow}
C {lab_pin.sym} 820 10 0 0 {name=ls7b lab=vssl}
C {lab_pin.sym} 800 -20 0 0 {name=ls7c lab=vddl}
C {sky130_fd_pr/res_high_po_5p73.sym} 880 -20 0 0 {name=Rs9 L=26.85 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 880 -50 0 0 {name=ls8a lab=vlow}
C {lab_pin.sym} 880 10 0 0 {name=ls8b lab=vssl}
C {lab_pin.sym} 860 -20 0 0 {name=ls8c lab=vddl}
C {sky130_fd_pr/res_high_po_5p73.sym} 940 -20 0 0 {name=Rs10 L=26.85 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 940 -50 0 0 {name=ls9a lab=vlow}
C {lab_pin.sym} 940 10 0 0 {name=ls9b lab=vssl}
C {lab_pin.sym} 920 -20 0 0 {name=ls9c lab=vddl}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 -20 0 0 {name=Rs11 L=26.85 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -50 0 0 {name=ls10a lab=vlow}
C {lab_pin.sym} 1000 10 0 0 {name=ls10b lab=vssl}
C {lab_pin.sym} 980 -20 0 0 {name=ls10c lab=vddl}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 200 0 0 {name=Rs12 L=26.85 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 0 {name=ls11a lab=vlow}
C {lab_pin.sym} 400 230 0 0 {name=ls11b lab=vssl}
C {lab_pin.sym} 380 200 0 0 {name=ls11c lab=vddl}
C {sky130_fd_pr/res_high_po_5p73.sym} 460 200 0 0 {name=Rs13 L=26.85 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 460 170 0 0 {name=ls12a lab=vlow}
C {lab_pin.sym} 460 230 0 0 {name=ls12b lab=vssl}
C {lab_pin.sym} 440 200 0 0 {name=ls12c lab=vddl}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 200 0 0 {name=Rs14 L=26.85 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 520 170 0 0 {name=ls13a lab=vlow}
C {lab_pin.sym} 520 230 0 0 {name=ls13b lab=vssl}
C {lab_pin.sym} 500 200 0 0 {name=ls13c lab=vddl}
C {sky130_fd_pr/res_high_po_5p73.sym} 580 200 0 0 {name=Rs15 L=26.85 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 580 170 0 0 {name=ls14a lab=vlow}
C {lab_pin.sym} 580 230 0 0 {name=ls14b lab=vssl}
C {lab_pin.sym} 560 200 0 0 {name=ls14c lab=vddl}
C {sky130_fd_pr/res_high_po_5p73.sym} 640 200 0 0 {name=Rs16 L=26.85 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 640 170 0 0 {name=ls15a lab=vlow}
C {lab_pin.sym} 640 230 0 0 {name=ls15b lab=vssl}
C {lab_pin.sym} 620 200 0 0 {name=ls15c lab=vddl}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -170 0 0 {name=Cg L=10 W=10 nf=1 mult=2 model=nfet_01v8 spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -170 0 0 {name=l15 lab=ivlow}
C {lab_pin.sym} 1260 -200 0 0 {name=l16 lab=vssl}
C {lab_pin.sym} 1260 -170 0 0 {name=l17 lab=vssl}
C {lab_pin.sym} 1260 -140 0 0 {name=l18 lab=vssl}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -20 0 0 {name=Cl L=20 W=20 nf=1 mult=67 model=pfet_01v8 spiceprefix=X ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -20 0 0 {name=l19 lab=vlow}
C {lab_pin.sym} 1260 -50 0 0 {name=l20 lab=avdd}
C {lab_pin.sym} 1260 -20 0 0 {name=l21 lab=avdd}
C {lab_pin.sym} 1260 10 0 0 {name=l22 lab=avdd}
T {VHIGH RAIL} 1700 -260 0 0 0.3 0.3 {}
T {10 Ohm in metal1 from vddl, so the drivers' high rail sits a few mV below vddl} 1780 -170 0 0 0.2 0.2 {}
T {200 pF nMOS gate cap from vhigh to vlow, inverted by the full swing. The charge that the drivers take from vhigh and dump into vlow circulates through it and the vlow decap to avdd, so a step draws no fast current across the vddl and agnd leads} 1780 -20 0 0 0.2 0.2 {}
T {30 Ohm left 8.4 mV of vddl droop on the step at fast, against 5.5 mV at 10 Ohm} 1780 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 1740 -170 0 0 {name=Rh W=2 L=160 model=res_generic_m1 mult=1}
C {lab_pin.sym} 1740 -200 0 0 {name=l23 lab=vddl}
C {lab_pin.sym} 1740 -140 0 0 {name=l24 lab=vhigh}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -20 0 0 {name=Ch L=20 W=20 nf=1 mult=60 model=nfet_01v8 spiceprefix=X ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -20 0 0 {name=l25 lab=vhigh}
C {lab_pin.sym} 1760 -50 0 0 {name=l26 lab=vlow}
C {lab_pin.sym} 1760 -20 0 0 {name=l27 lab=vlow}
C {lab_pin.sym} 1760 10 0 0 {name=l28 lab=vlow}
C {ipin.sym} -300 -320 0 0 {name=p1 lab=ivlow}
C {iopin.sym} -300 -290 0 0 {name=p2 lab=vlow}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=vddl}
C {iopin.sym} -300 -230 0 0 {name=p4 lab=vssl}
C {iopin.sym} -300 -200 0 0 {name=p5 lab=avdd}
C {iopin.sym} -300 -170 0 0 {name=p6 lab=vhigh}
