v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two 400 Ohm units a side, interleaved p n p n over one avdd shield n-well: 200 Ohm at tt, 1 mA a unit} -40 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=Rp1 L=5.76 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=agnd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=avdd}
C {sky130_fd_pr/res_high_po_5p73.sym} 100 0 0 0 {name=Rn1 L=5.76 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 0 {name=l4 lab=outn}
C {lab_pin.sym} 100 30 0 0 {name=l5 lab=agnd}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=avdd}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 0 0 0 {name=Rp2 L=5.76 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l7 lab=outp}
C {lab_pin.sym} 200 30 0 0 {name=l8 lab=agnd}
C {lab_pin.sym} 180 0 0 0 {name=l9 lab=avdd}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 0 0 0 {name=Rn2 L=5.76 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l10 lab=outn}
C {lab_pin.sym} 300 30 0 0 {name=l11 lab=agnd}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=avdd}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=outp}
C {iopin.sym} -300 -90 0 0 {name=p2 lab=outn}
C {iopin.sym} -300 -60 0 0 {name=p3 lab=agnd}
C {iopin.sym} -300 -30 0 0 {name=p4 lab=avdd}
