v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -340 -120 0 0 0.3 0.3 {}
C {ipin.sym} -300 -60 0 0 {name=p1 lab=clk}
C {opin.sym} -260 -20 0 0 {name=p2 lab=ck}
C {opin.sym} -260 20 0 0 {name=p3 lab=clkd}
C {iopin.sym} -260 60 0 0 {name=p4 lab=vddl}
C {iopin.sym} -260 100 0 0 {name=p5 lab=vssl}

T {CK CHAIN} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {small load on the clk buffer; off in power-down, when pd_control holds clk high, so L 0.18 at 1.2 times the width for the same W/L} 60 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vddl}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vddl}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=stage1}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0}
T {minimum width} 60 180 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 20 170 0 1 {name=l6 lab=stage1}
C {lab_pin.sym} 20 200 0 1 {name=l7 lab=vssl}
C {lab_pin.sym} 20 230 0 1 {name=l8 lab=vssl}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 L=0.15 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.121 nrs=0.121 sa=0 sb=0 sd=0}
T {fanout of about 3 from M1 and M2} 460 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=stage1}
C {lab_pin.sym} 420 -30 0 1 {name=l10 lab=vddl}
C {lab_pin.sym} 420 0 0 1 {name=l11 lab=vddl}
C {lab_pin.sym} 420 30 0 1 {name=l12 lab=stage2}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M4 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.242 nrs=0.242 sa=0 sb=0 sd=0}
T {half of M3} 460 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 200 0 0 {name=l13 lab=stage1}
C {lab_pin.sym} 420 170 0 1 {name=l14 lab=stage2}
C {lab_pin.sym} 420 200 0 1 {name=l15 lab=vssl}
C {lab_pin.sym} 420 230 0 1 {name=l16 lab=vssl}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M5 L=0.18 W=12.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0}
T {fanout of about 4 into M7 and M8; off in power-down, so L 0.18 at 1.2 times the width for the same W/L: at ff and 125 C it leaked 2.3 uA at L 0.15} 860 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=stage2}
C {lab_pin.sym} 820 -30 0 1 {name=l18 lab=vddl}
C {lab_pin.sym} 820 0 0 1 {name=l19 lab=vddl}
C {lab_pin.sym} 820 30 0 1 {name=l20 lab=stage3}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M6 L=0.15 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.0829 nrs=0.0829 sa=0 sb=0 sd=0}
T {a third of M5} 860 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 200 0 0 {name=l21 lab=stage2}
C {lab_pin.sym} 820 170 0 1 {name=l22 lab=stage3}
C {lab_pin.sym} 820 200 0 1 {name=l23 lab=vssl}
C {lab_pin.sym} 820 230 0 1 {name=l24 lab=vssl}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M7 L=0.15 W=46 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=13.34 as=13.34 pd=92.58 ps=92.58 nrd=0.0063 nrs=0.0063 sa=0 sb=0 sd=0}
T {19 latch ck inputs and 150 fF of wire, 81 to 117 ps rise at the latches over corners} 1260 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=stage3}
C {lab_pin.sym} 1220 -30 0 1 {name=l26 lab=vddl}
C {lab_pin.sym} 1220 0 0 1 {name=l27 lab=vddl}
C {lab_pin.sym} 1220 30 0 1 {name=l28 lab=ck}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M8 L=0.15 W=13 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=3.77 as=3.77 pd=26.58 ps=26.58 nrd=0.0223 nrs=0.0223 sa=0 sb=0 sd=0}
T {82 to 92 ps fall over corners, close to the rise} 1260 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 200 0 0 {name=l29 lab=stage3}
C {lab_pin.sym} 1220 170 0 1 {name=l30 lab=ck}
C {lab_pin.sym} 1220 200 0 1 {name=l31 lab=vssl}
C {lab_pin.sym} 1220 230 0 1 {name=l32 lab=vssl}

T {CLKD TAP} 1760 -120 0 0 0.3 0.3 {}
T {clkd is taken from ck itself, so it always falls after ck has fallen and the latches have closed.} 1760 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M9 L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {small, adds little to the ck load; off in power-down, L 0.18 as M5} 1860 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 0 0 0 {name=l33 lab=ck}
C {lab_pin.sym} 1820 -30 0 1 {name=l34 lab=vddl}
C {lab_pin.sym} 1820 0 0 1 {name=l35 lab=vddl}
C {lab_pin.sym} 1820 30 0 1 {name=l36 lab=clkd_b}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0}
T {minimum width} 1860 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 200 0 0 {name=l37 lab=ck}
C {lab_pin.sym} 1820 170 0 1 {name=l38 lab=clkd_b}
C {lab_pin.sym} 1820 200 0 1 {name=l39 lab=vssl}
C {lab_pin.sym} 1820 230 0 1 {name=l40 lab=vssl}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=M11 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.223 nrs=0.223 sa=0 sb=0 sd=0}
T {drives about 20 fF (one flip-flop clock pin and wire)} 2260 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 0 0 0 {name=l41 lab=clkd_b}
C {lab_pin.sym} 2220 -30 0 1 {name=l42 lab=vddl}
C {lab_pin.sym} 2220 0 0 1 {name=l43 lab=vddl}
C {lab_pin.sym} 2220 30 0 1 {name=l44 lab=clkd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=M12 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0}
T {half of M11} 2260 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 200 0 0 {name=l45 lab=clkd_b}
C {lab_pin.sym} 2220 170 0 1 {name=l46 lab=clkd}
C {lab_pin.sym} 2220 200 0 1 {name=l47 lab=vssl}
C {lab_pin.sym} 2220 230 0 1 {name=l48 lab=vssl}
