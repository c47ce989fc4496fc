v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REPLICA OF 8 UNIT CELLS} -40 -340 0 0 0.3 0.3 {}
T {two of the array's quarter sources, W 32 L 2, so the mirror ratio holds over corners} 40 -250 0 0 0.2 0.2 {}
T {two of the array's quarter cascodes, lvt W 24 L 0.5, for headroom at slow} 40 -150 0 0 0.2 0.2 {}
T {CASCODE BIAS} 360 -340 0 0 0.3 0.3 {}
T {8 units, no cascode, so vbc can start from avdd. At 2 units vbc formed late and the start took 750 ns at slow} 440 -250 0 0 0.2 0.2 {}
T {standard Vt at L 0.18: its VSG falls with temperature about as fast as the cascode VSG, so the source VDS stays near 0.32 V from -40 to 125 C at ss, where the lvt diode let it grow by 116 mV. W = 9 leaves source and cascode at least 71 mV above Vdsat at slow, from -40 to 125 C} 440 -150 0 0 0.2 0.2 {}
T {long L mirror, only sets vbc} 440 50 0 0 0.2 0.2 {}
T {VLOW REFERENCE CURRENT} 960 -340 0 0 0.3 0.3 {}
T {4 units into the vlow buffer} 1040 -250 0 0 0.2 0.2 {}
T {4 unit cascodes} 1040 -150 0 0 0.2 0.2 {}
T {DECAPS TO AVDD} 1400 -340 0 0 0.3 0.3 {}
T {12 pF gate cap, keeps avdd - vbp still under substrate bounce} 1480 -250 0 0 0.2 0.2 {}
T {6 pF lvt gate cap, stays inverted at fast where vbc is near avdd - 0.8 V} 1480 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=Mrs1 L=2 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -250 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 -280 0 0 {name=l2 lab=avdd}
C {lab_pin.sym} 20 -250 0 0 {name=l3 lab=avdd}
C {lab_pin.sym} 20 -220 0 0 {name=l4 lab=ra}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=Mrc1 L=0.5 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -150 0 0 {name=l5 lab=vbc}
C {lab_pin.sym} 20 -180 0 0 {name=l6 lab=ra}
C {lab_pin.sym} 20 -150 0 0 {name=l7 lab=avdd}
C {lab_pin.sym} 20 -120 0 0 {name=l8 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=Mcp1 L=2 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -250 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 420 -280 0 0 {name=l10 lab=avdd}
C {lab_pin.sym} 420 -250 0 0 {name=l11 lab=avdd}
C {lab_pin.sym} 420 -220 0 0 {name=l12 lab=nd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=Mbc L=0.18 W=9 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.0322 nrs=0.0322 sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -150 0 0 {name=l13 lab=vbc}
C {lab_pin.sym} 420 -180 0 0 {name=l14 lab=avdd}
C {lab_pin.sym} 420 -150 0 0 {name=l15 lab=avdd}
C {lab_pin.sym} 420 -120 0 0 {name=l16 lab=vbc}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=Mnd L=2 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 50 0 0 {name=l17 lab=nd}
C {lab_pin.sym} 420 20 0 0 {name=l18 lab=nd}
C {lab_pin.sym} 420 50 0 0 {name=l19 lab=vssb}
C {lab_pin.sym} 420 80 0 0 {name=l20 lab=vssb}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=Mns L=2 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 150 0 0 {name=l21 lab=nd}
C {lab_pin.sym} 420 120 0 0 {name=l22 lab=vbc}
C {lab_pin.sym} 420 150 0 0 {name=l23 lab=vssb}
C {lab_pin.sym} 420 180 0 0 {name=l24 lab=vssb}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -250 0 0 {name=Mvs L=2 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.009 nrs=0.009 sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -250 0 0 {name=l25 lab=vbp}
C {lab_pin.sym} 1020 -280 0 0 {name=l26 lab=avdd}
C {lab_pin.sym} 1020 -250 0 0 {name=l27 lab=avdd}
C {lab_pin.sym} 1020 -220 0 0 {name=l28 lab=va}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -150 0 0 {name=Mvc L=0.5 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.012 nrs=0.012 sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -150 0 0 {name=l29 lab=vbc}
C {lab_pin.sym} 1020 -180 0 0 {name=l30 lab=va}
C {lab_pin.sym} 1020 -150 0 0 {name=l31 lab=avdd}
C {lab_pin.sym} 1020 -120 0 0 {name=l32 lab=ivlow}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -250 0 0 {name=Cbp L=20 W=20 nf=1 mult=4 model=pfet_01v8 spiceprefix=X ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -250 0 0 {name=l33 lab=vbp}
C {lab_pin.sym} 1460 -280 0 0 {name=l34 lab=avdd}
C {lab_pin.sym} 1460 -250 0 0 {name=l35 lab=avdd}
C {lab_pin.sym} 1460 -220 0 0 {name=l36 lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -150 0 0 {name=Cbc L=20 W=20 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -150 0 0 {name=l37 lab=vbc}
C {lab_pin.sym} 1460 -180 0 0 {name=l38 lab=avdd}
C {lab_pin.sym} 1460 -150 0 0 {name=l39 lab=avdd}
C {lab_pin.sym} 1460 -120 0 0 {name=l40 lab=avdd}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vbp}
C {opin.sym} -300 -370 0 0 {name=p2 lab=vbc}
C {opin.sym} -300 -340 0 0 {name=p3 lab=ivlow}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=avdd}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=vssb}
T {START-UP} 1840 -340 0 0 0.3 0.3 {}
T {x is held high by a weak pull-up until the vbc branch conducts, then pulled to vssb by a copy of that branch} 1840 -320 0 0 0.2 0.2 {}
T {pulls vbp down with iref while x is high, so iref no longer slews the 12 pF decap and the array gates alone} 1920 -250 0 0 0.2 0.2 {}
T {pulls vbc down at the same time, so the replica cascode conducts as soon as vbp arrives} 1920 -150 0 0 0.2 0.2 {}
T {a copy of Mnd: x falls once the vbc branch carries what Mxp does, 0.7 to 2.0 uA at slow, tt and fast, at most 13 % of the 15.7 uA of the lowest full scale. At 1/19 of Mnd it let go near 31 uA, above that current} 1920 50 0 0 0.2 0.2 {}
T {long and narrow, the only standing current of the start-up} 1920 150 0 0 0.2 0.2 {}
T {Once the bias has formed, x rests 40 to 140 mV above vssb, where Msu and Msc are off: the full scale moved by 0.01 uA at fast} 1840 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -250 0 0 {name=Msu L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1860 -250 0 0 {name=l41 lab=x}
C {lab_pin.sym} 1900 -280 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 1900 -250 0 0 {name=l43 lab=vssb}
C {lab_pin.sym} 1900 -220 0 0 {name=l44 lab=vssb}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -150 0 0 {name=Msc L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1860 -150 0 0 {name=l45 lab=x}
C {lab_pin.sym} 1900 -180 0 0 {name=l46 lab=vbc}
C {lab_pin.sym} 1900 -150 0 0 {name=l47 lab=vssb}
C {lab_pin.sym} 1900 -120 0 0 {name=l48 lab=vssb}
C {sky130_fd_pr/nfet_01v8.sym} 1880 50 0 0 {name=Mxn L=2 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1860 50 0 0 {name=l49 lab=nd}
C {lab_pin.sym} 1900 20 0 0 {name=l50 lab=x}
C {lab_pin.sym} 1900 50 0 0 {name=l51 lab=vssb}
C {lab_pin.sym} 1900 80 0 0 {name=l52 lab=vssb}
C {sky130_fd_pr/pfet_01v8.sym} 1880 150 0 0 {name=Mxp L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1860 150 0 0 {name=l53 lab=vssb}
C {lab_pin.sym} 1900 120 0 0 {name=l54 lab=xs}
C {lab_pin.sym} 1900 150 0 0 {name=l55 lab=avdd}
C {lab_pin.sym} 1900 180 0 0 {name=l56 lab=x}
T {With no iref the start-up does not let go: the vbc branch settles at the threshold of x, and the full scale reads 0.023, 0.042 and 0.065 mA at slow, tt and fast (headroom bench, iref_dc = 0)} 1840 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 -250 0 0 {name=Mrs2 L=2 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0}
C {lab_pin.sym} 140 -250 0 0 {name=l1000 lab=vbp}
C {lab_pin.sym} 180 -280 0 0 {name=l1001 lab=avdd}
C {lab_pin.sym} 180 -250 0 0 {name=l1002 lab=avdd}
C {lab_pin.sym} 180 -220 0 0 {name=l1003 lab=ra}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -150 0 0 {name=Mrc2 L=0.5 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0}
C {lab_pin.sym} 140 -150 0 0 {name=l1004 lab=vbc}
C {lab_pin.sym} 180 -180 0 0 {name=l1005 lab=ra}
C {lab_pin.sym} 180 -150 0 0 {name=l1006 lab=avdd}
C {lab_pin.sym} 180 -120 0 0 {name=l1007 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 560 -250 0 0 {name=Mcp2 L=2 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 -250 0 0 {name=l1008 lab=vbp}
C {lab_pin.sym} 580 -280 0 0 {name=l1009 lab=avdd}
C {lab_pin.sym} 580 -250 0 0 {name=l1010 lab=avdd}
C {lab_pin.sym} 580 -220 0 0 {name=l1011 lab=nd}
T {PINS FOR POWER-DOWN} 2400 -340 0 0 0.3 0.3 {}
T {x and xs go out to pd_control, which holds x at vssb and opens Mxp's path in power-down} 2400 -320 0 0 0.2 0.2 {}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=x}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=xs}
