v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=nbias}
C {opin.sym} -400 -70 0 0 {name=p2 lab=gate}
C {iopin.sym} -400 -40 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -10 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M3 L=0.15 W=24 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l1 lab=replica}
C {lab_pin.sym} -20 80 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 110 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 80 0 1 {name=l4 lab=vss}
T {M3: M1 / 10, 24 fingers of 1 um drawn as one row of
M1 with its end dummies, so M1 carries ten times the M3
current and the stress at the row ends matches} 100 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=M4 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l5 lab=nbias}
C {lab_pin.sym} -20 -40 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 20 -10 0 1 {name=l7 lab=replica}
C {lab_pin.sym} 20 -40 0 1 {name=l8 lab=vss}
T {M4: cascode replica with its gate at vdd like M2's,
so M3's drain follows M1's drain over supply, process
and code. Twice M2 / 10, so it still saturates where
nbias sits close to M1's drain (ff, cold, 1.89 V).} 100 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=R_bias W=0.69 L=86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} 500 30 0 1 {name=l10 lab=gate}
C {lab_pin.sym} 480 0 0 0 {name=l11 lab=vss}
T {125 squares, about 40 kohm: its noise current
into the gate stays under 3% of the output noise,
and the gate (about 3.7 pF with Cin) settles in
about 0.6 us, inside the 1.28 us wake-up} 540 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C_bias model=cap_mim_m3_1 W=22 L=22 MF=2 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l12 lab=nbias}
C {lab_pin.sym} 900 30 0 1 {name=l13 lab=vss}
T {2 x 22 x 22 um, about 2 pF,
holds nbias through RF and code steps} 940 -60 0 0 0.25 0.25 {}
