v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -340 -400 0 0 0.3 0.3 {}
T {Power-down control beside the core. It comes last in the converter's netlist, so the fixed mismatch sample of every other device is the one that it was before power-down was added.} -340 -380 0 0 0.2 0.2 {}
C {ipin.sym} -300 -340 0 0 {name=p1 lab=pd}
C {ipin.sym} -300 -310 0 0 {name=p2 lab=clk}
C {opin.sym} -300 -280 0 0 {name=p3 lab=clk_g}
C {iopin.sym} -300 -250 0 0 {name=p4 lab=vbp}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=vbc}
C {iopin.sym} -300 -190 0 0 {name=p6 lab=x}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=xs}
C {iopin.sym} -300 -130 0 0 {name=p8 lab=ivlow}
C {iopin.sym} -300 -100 0 0 {name=p9 lab=avdd}
C {iopin.sym} -300 -70 0 0 {name=p10 lab=vssb}
C {iopin.sym} -300 -40 0 0 {name=p11 lab=vddl}
C {iopin.sym} -300 -10 0 0 {name=p12 lab=vssl}
T {BIAS PARKS AND START-UP, ON AVDD AND VSSB} 2400 -340 0 0 0.3 0.3 {}
T {pd comes in at vddl levels; two inverters on avdd and vssb give pdb and pda at avdd levels, so pdb rises and the parks let go one gate delay before pda falls and the start-up may act} 2400 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -250 0 0 {name=Mpi L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {small inverter, drives two park gates; L 0.18, since it is off in power-down} 2500 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -250 0 0 {name=l2000 lab=pd}
C {lab_pin.sym} 2460 -280 0 0 {name=l2001 lab=avdd}
C {lab_pin.sym} 2460 -250 0 0 {name=l2002 lab=avdd}
C {lab_pin.sym} 2460 -220 0 0 {name=l2003 lab=pdb}
C {sky130_fd_pr/nfet_01v8.sym} 2440 -150 0 0 {name=Mni L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -150 0 0 {name=l2004 lab=pd}
C {lab_pin.sym} 2460 -180 0 0 {name=l2005 lab=pdb}
C {lab_pin.sym} 2460 -150 0 0 {name=l2006 lab=vssb}
C {lab_pin.sym} 2460 -120 0 0 {name=l2007 lab=vssb}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -250 0 0 {name=Mpa L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {small inverter, drives the start-up's two gates} 2700 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 -250 0 0 {name=l2008 lab=pdb}
C {lab_pin.sym} 2660 -280 0 0 {name=l2009 lab=avdd}
C {lab_pin.sym} 2660 -250 0 0 {name=l2010 lab=avdd}
C {lab_pin.sym} 2660 -220 0 0 {name=l2011 lab=pda}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -150 0 0 {name=Mna L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 -150 0 0 {name=l2012 lab=pdb}
C {lab_pin.sym} 2660 -180 0 0 {name=l2013 lab=pda}
C {lab_pin.sym} 2660 -150 0 0 {name=l2014 lab=vssb}
C {lab_pin.sym} 2660 -120 0 0 {name=l2015 lab=vssb}
C {sky130_fd_pr/pfet_01v8.sym} 2440 50 0 0 {name=Mkp L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
T {parks vbp at avdd: pulls 37 pF up in tens of ns; L 1 keeps its leakage into vbp to pA in operation} 2500 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 50 0 0 {name=l2016 lab=pdb}
C {lab_pin.sym} 2460 20 0 0 {name=l2017 lab=avdd}
C {lab_pin.sym} 2460 50 0 0 {name=l2018 lab=avdd}
C {lab_pin.sym} 2460 80 0 0 {name=l2019 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 2440 150 0 0 {name=Mkc L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
T {parks vbc at avdd, so every cascode and the vlow reference branch are off} 2500 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 150 0 0 {name=l2020 lab=pdb}
C {lab_pin.sym} 2460 120 0 0 {name=l2021 lab=avdd}
C {lab_pin.sym} 2460 150 0 0 {name=l2022 lab=avdd}
C {lab_pin.sym} 2460 180 0 0 {name=l2023 lab=vbc}
C {sky130_fd_pr/nfet_01v8.sym} 2640 50 0 0 {name=Mxh L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0}
T {holds x at vssb in power-down, so the start-up cannot fight the parks} 2700 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 50 0 0 {name=l2024 lab=pda}
C {lab_pin.sym} 2660 20 0 0 {name=l2025 lab=x}
C {lab_pin.sym} 2660 50 0 0 {name=l2026 lab=vssb}
C {lab_pin.sym} 2660 80 0 0 {name=l2027 lab=vssb}
C {sky130_fd_pr/pfet_01v8.sym} 2640 150 0 0 {name=Mxd L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {opens Mxp's path in power-down, so the start-up draws nothing; L 0.18, off in power-down} 2700 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 150 0 0 {name=l2028 lab=pda}
C {lab_pin.sym} 2660 120 0 0 {name=l2029 lab=avdd}
C {lab_pin.sym} 2660 150 0 0 {name=l2030 lab=avdd}
C {lab_pin.sym} 2660 180 0 0 {name=l2031 lab=xs}
T {IVLOW CLAMP, ON VSSL} 2400 300 0 0 0.3 0.3 {}
T {pd holds the vlow follower's gate at vssl: Mf and the 1.0 mA through its 16 resistors stop even if the off reference branch leaks} 2400 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 400 0 0 {name=Mpd L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {L 0.5 keeps its leakage off ivlow in operation; 1 V of overdrive sinks any leakage of the off reference branch} 2500 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 400 0 0 {name=lMpd0 lab=pd}
C {lab_pin.sym} 2460 370 0 0 {name=lMpd1 lab=ivlow}
C {lab_pin.sym} 2460 400 0 0 {name=lMpd2 lab=vssl}
C {lab_pin.sym} 2460 430 0 0 {name=lMpd3 lab=vssl}
T {CLOCK GATE, ON VDDL} 2400 560 0 0 0.3 0.3 {}
T {clk_g = clk or pd: in power-down the clock buffer sees a high clock, so ck and clkd stay high, the chain stops and the latches stay open on the decoder's reset code. A NOR and an inverter ahead of the clock buffer, which keeps its devices} 2400 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 680 0 0 {name=Mg1 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
T {NOR pull-up, in series with Mg2; off in power-down, so L 0.18 for 8 nA a um of leakage at ff and 125 C (224 nA at L 0.15)} 2500 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 680 0 0 {name=lMg10 lab=pd}
C {lab_pin.sym} 2460 650 0 0 {name=lMg11 lab=vddl}
C {lab_pin.sym} 2460 680 0 0 {name=lMg12 lab=vddl}
C {lab_pin.sym} 2460 710 0 0 {name=lMg13 lab=ng}
C {sky130_fd_pr/pfet_01v8.sym} 2440 800 0 0 {name=Mg2 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
T {NOR pull-up on clk, as Mg1} 2500 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 800 0 0 {name=lMg20 lab=clk}
C {lab_pin.sym} 2460 770 0 0 {name=lMg21 lab=ng}
C {lab_pin.sym} 2460 800 0 0 {name=lMg22 lab=vddl}
C {lab_pin.sym} 2460 830 0 0 {name=lMg23 lab=nclk}
C {sky130_fd_pr/nfet_01v8.sym} 2640 680 0 0 {name=Mg3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
T {NOR pull-down on clk, half the pull-up width for an even edge} 2700 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 680 0 0 {name=lMg30 lab=clk}
C {lab_pin.sym} 2660 650 0 0 {name=lMg31 lab=nclk}
C {lab_pin.sym} 2660 680 0 0 {name=lMg32 lab=vssl}
C {lab_pin.sym} 2660 710 0 0 {name=lMg33 lab=vssl}
C {sky130_fd_pr/nfet_01v8.sym} 2640 800 0 0 {name=Mg4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
T {NOR pull-down on pd} 2700 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 800 0 0 {name=lMg40 lab=pd}
C {lab_pin.sym} 2660 770 0 0 {name=lMg41 lab=nclk}
C {lab_pin.sym} 2660 800 0 0 {name=lMg42 lab=vssl}
C {lab_pin.sym} 2660 830 0 0 {name=lMg43 lab=vssl}
C {sky130_fd_pr/pfet_01v8.sym} 2840 680 0 0 {name=Mg5 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
T {inverter to clk_g, into the clock buffer first stage (1 um and 0.42 um of gate)} 2900 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 680 0 0 {name=lMg50 lab=nclk}
C {lab_pin.sym} 2860 650 0 0 {name=lMg51 lab=vddl}
C {lab_pin.sym} 2860 680 0 0 {name=lMg52 lab=vddl}
C {lab_pin.sym} 2860 710 0 0 {name=lMg53 lab=clk_g}
C {sky130_fd_pr/nfet_01v8.sym} 2840 800 0 0 {name=Mg6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
T {inverter pull-down} 2900 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 800 0 0 {name=lMg60 lab=nclk}
C {lab_pin.sym} 2860 770 0 0 {name=lMg61 lab=clk_g}
C {lab_pin.sym} 2860 800 0 0 {name=lMg62 lab=vssl}
C {lab_pin.sym} 2860 830 0 0 {name=lMg63 lab=vssl}
