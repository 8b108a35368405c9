v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=iref}
C {opin.sym} -600 -270 0 0 {name=p2 lab=nbias}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=code0}
C {ipin.sym} -600 -210 0 0 {name=p4 lab=code1}
C {ipin.sym} -600 -180 0 0 {name=p5 lab=code2}
C {ipin.sym} -600 -150 0 0 {name=p6 lab=code3}
C {iopin.sym} -600 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -90 0 0 {name=p8 lab=vss}
T {reference and base source} -60 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MREF L=2 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=iref}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vdd}
T {eight fingers of 6 um, drawn among the units: the
50 uA reference sets 6.25 uA in each finger, and 48
fingers make I_nom (300 uA, 3.0 mA in M1 through the
cascoded mirror)} -60 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MBASEA L=2 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 520 30 0 1 {name=l15 lab=base}
C {lab_pin.sym} 520 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MBASEB L=2 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l13b lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l14b lab=iref}
C {lab_pin.sym} 720 30 0 1 {name=l15b lab=base}
C {lab_pin.sym} 720 0 0 1 {name=l16b lab=vdd}
T {two halves of 16 fingers, 2/3 of I_nom, always on;
drawn at both ends of the unit row} 600 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 160 0 0 {name=MBASESW L=0.15 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=l17 lab=base}
C {lab_pin.sym} 480 160 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 520 190 0 1 {name=l19 lab=nbias}
C {lab_pin.sym} 520 160 0 1 {name=l20 lab=vdd}
T {always on and as wide as the 16 unit switches
it stands for, so the base source sits at the units' Vds} 600 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MDUMP L=0.15 W=24 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l21 lab=dump}
C {lab_pin.sym} 1080 0 0 0 {name=l22 lab=dump}
C {lab_pin.sym} 1120 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l24 lab=vss}
T {Dump load, a copy of M3 (24 fingers of 1 um). The dump sits
within about 20 mV of nbias at code 0,
so a unit sees the same Vds on either side.} 1200 -60 0 0 0.25 0.25 {}
T {code inverters} 1740 -200 0 0 0.25 0.25 {}
T {Minimum size, each drives 1 to 8 switch pairs.
A high code pulls code_b low and steers the unit into nbias.} 1740 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -40 0 0 {name=MINVP0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -70 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1780 -40 0 0 {name=l26 lab=code0}
C {lab_pin.sym} 1820 -10 0 1 {name=l27 lab=code0_b}
C {lab_pin.sym} 1820 -40 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 60 0 0 {name=MINVN0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l29 lab=code0_b}
C {lab_pin.sym} 1780 60 0 0 {name=l30 lab=code0}
C {lab_pin.sym} 1820 90 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1820 60 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -40 0 0 {name=MBUFP0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -70 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1980 -40 0 0 {name=l34 lab=code0_b}
C {lab_pin.sym} 2020 -10 0 1 {name=l35 lab=code0_buf}
C {lab_pin.sym} 2020 -40 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 60 0 0 {name=MBUFN0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l37 lab=code0_buf}
C {lab_pin.sym} 1980 60 0 0 {name=l38 lab=code0_b}
C {lab_pin.sym} 2020 90 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2020 60 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -40 0 0 {name=MINVP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -70 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 2180 -40 0 0 {name=l42 lab=code1}
C {lab_pin.sym} 2220 -10 0 1 {name=l43 lab=code1_b}
C {lab_pin.sym} 2220 -40 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 60 0 0 {name=MINVN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 30 0 1 {name=l45 lab=code1_b}
C {lab_pin.sym} 2180 60 0 0 {name=l46 lab=code1}
C {lab_pin.sym} 2220 90 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2220 60 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -40 0 0 {name=MBUFP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -70 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2380 -40 0 0 {name=l50 lab=code1_b}
C {lab_pin.sym} 2420 -10 0 1 {name=l51 lab=code1_buf}
C {lab_pin.sym} 2420 -40 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 60 0 0 {name=MBUFN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l53 lab=code1_buf}
C {lab_pin.sym} 2380 60 0 0 {name=l54 lab=code1_b}
C {lab_pin.sym} 2420 90 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2420 60 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -40 0 0 {name=MINVP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -70 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2580 -40 0 0 {name=l58 lab=code2}
C {lab_pin.sym} 2620 -10 0 1 {name=l59 lab=code2_b}
C {lab_pin.sym} 2620 -40 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 60 0 0 {name=MINVN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 30 0 1 {name=l61 lab=code2_b}
C {lab_pin.sym} 2580 60 0 0 {name=l62 lab=code2}
C {lab_pin.sym} 2620 90 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2620 60 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -40 0 0 {name=MBUFP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -70 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2780 -40 0 0 {name=l66 lab=code2_b}
C {lab_pin.sym} 2820 -10 0 1 {name=l67 lab=code2_buf}
C {lab_pin.sym} 2820 -40 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 60 0 0 {name=MBUFN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l69 lab=code2_buf}
C {lab_pin.sym} 2780 60 0 0 {name=l70 lab=code2_b}
C {lab_pin.sym} 2820 90 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2820 60 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -40 0 0 {name=MINVP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -70 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2980 -40 0 0 {name=l74 lab=code3}
C {lab_pin.sym} 3020 -10 0 1 {name=l75 lab=code3_b}
C {lab_pin.sym} 3020 -40 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 60 0 0 {name=MINVN3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 30 0 1 {name=l77 lab=code3_b}
C {lab_pin.sym} 2980 60 0 0 {name=l78 lab=code3}
C {lab_pin.sym} 3020 90 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 3020 60 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -40 0 0 {name=MBUFP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -70 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 3180 -40 0 0 {name=l82 lab=code3_b}
C {lab_pin.sym} 3220 -10 0 1 {name=l83 lab=code3_buf}
C {lab_pin.sym} 3220 -40 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 60 0 0 {name=MBUFN3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 30 0 1 {name=l85 lab=code3_buf}
C {lab_pin.sym} 3180 60 0 0 {name=l86 lab=code3_b}
C {lab_pin.sym} 3220 90 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 3220 60 0 1 {name=l88 lab=vss}
T {unit cells, 12.5 uA each (I_nom / 24), 2^k of them on bit k} -60 300 0 0 0.3 0.3 {}
T {MU is two fingers of the reference's 6 um x 2 um finger, so every finger carries the reference's
6.25 uA and its Vdsat near 0.2 V. With the base at 2/3 of I_nom, codes 0 to 15 span 0.67 to 1.29 I_nom.
MN and MD are W = 4, L = 0.15, scaled with the unit to keep 3.1 uA per um. With its gate at 0 V the on switch
stays saturated and cascodes its unit.} -60 340 0 0 0.25 0.25 {}
T {bit 0} -260 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MU0_0 L=2 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l90 lab=iref}
C {lab_pin.sym} 20 530 0 1 {name=l91 lab=unit0_0}
C {lab_pin.sym} 20 500 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 630 0 0 {name=MN0_0 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 600 0 1 {name=l93 lab=unit0_0}
C {lab_pin.sym} -20 630 0 0 {name=l94 lab=code0_b}
C {lab_pin.sym} 20 660 0 1 {name=l95 lab=nbias}
C {lab_pin.sym} 20 630 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 630 0 0 {name=MD0_0 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 600 0 1 {name=l97 lab=unit0_0}
C {lab_pin.sym} 180 630 0 0 {name=l98 lab=code0_buf}
C {lab_pin.sym} 220 660 0 1 {name=l99 lab=dump}
C {lab_pin.sym} 220 630 0 1 {name=l100 lab=vdd}
T {bit 1} -260 840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 860 0 0 {name=MU1_0 L=2 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} -20 860 0 0 {name=l102 lab=iref}
C {lab_pin.sym} 20 890 0 1 {name=l103 lab=unit1_0}
C {lab_pin.sym} 20 860 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 990 0 0 {name=MN1_0 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 960 0 1 {name=l105 lab=unit1_0}
C {lab_pin.sym} -20 990 0 0 {name=l106 lab=code1_b}
C {lab_pin.sym} 20 1020 0 1 {name=l107 lab=nbias}
C {lab_pin.sym} 20 990 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 990 0 0 {name=MD1_0 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 960 0 1 {name=l109 lab=unit1_0}
C {lab_pin.sym} 180 990 0 0 {name=l110 lab=code1_buf}
C {lab_pin.sym} 220 1020 0 1 {name=l111 lab=dump}
C {lab_pin.sym} 220 990 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 860 0 0 {name=MU1_1 L=2 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 830 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 380 860 0 0 {name=l114 lab=iref}
C {lab_pin.sym} 420 890 0 1 {name=l115 lab=unit1_1}
C {lab_pin.sym} 420 860 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 990 0 0 {name=MN1_1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 960 0 1 {name=l117 lab=unit1_1}
C {lab_pin.sym} 380 990 0 0 {name=l118 lab=code1_b}
C {lab_pin.sym} 420 1020 0 1 {name=l119 lab=nbias}
C {lab_pin.sym} 420 990 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 990 0 0 {name=MD1_1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 960 0 1 {name=l121 lab=unit1_1}
C {lab_pin.sym} 580 990 0 0 {name=l122 lab=code1_buf}
C {lab_pin.sym} 620 1020 0 1 {name=l123 lab=dump}
C {lab_pin.sym} 620 990 0 1 {name=l124 lab=vdd}
T {bit 2} -260 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1220 0 0 {name=MU2_0 L=2 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1190 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} -20 1220 0 0 {name=l126 lab=iref}
C {lab_pin.sym} 20 1250 0 1 {name=l127 lab=unit2_0}
C {lab_pin.sym} 20 1220 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1350 0 0 {name=MN2_0 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1320 0 1 {name=l129 lab=unit2_0}
C {lab_pin.sym} -20 1350 0 0 {name=l130 lab=code2_b}
C {lab_pin.sym} 20 1380 0 1 {name=l131 lab=nbias}
C {lab_pin.sym} 20 1350 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1350 0 0 {name=MD2_0 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1320 0 1 {name=l133 lab=unit2_0}
C {lab_pin.sym} 180 1350 0 0 {name=l134 lab=code2_buf}
C {lab_pin.sym} 220 1380 0 1 {name=l135 lab=dump}
C {lab_pin.sym} 220 1350 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1220 0 0 {name=MU2_1 L=2 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1190 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 380 1220 0 0 {name=l138 lab=iref}
C {lab_pin.sym} 420 1250 0 1 {name=l139 lab=unit2_1}
C {lab_pin.sym} 420 1220 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1350 0 0 {name=MN2_1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1320 0 1 {name=l141 lab=unit2_1}
C {lab_pin.sym} 380 1350 0 0 {name=l142 lab=code2_b}
C {lab_pin.sym} 420 1380 0 1 {name=l143 lab=nbias}
C {lab_pin.sym} 420 1350 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1350 0 0 {name=MD2_1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1320 0 1 {name=l145 lab=unit2_1}
C {lab_pin.sym} 580 1350 0 0 {name=l146 lab=code2_buf}
C {lab_pin.sym} 620 1380 0 1 {name=l147 lab=dump}
C {lab_pin.sym} 620 1350 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1220 0 0 {name=MU2_2 L=2 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1190 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 780 1220 0 0 {name=l150 lab=iref}
C {lab_pin.sym} 820 1250 0 1 {name=l151 lab=unit2_2}
C {lab_pin.sym} 820 1220 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1350 0 0 {name=MN2_2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1320 0 1 {name=l153 lab=unit2_2}
C {lab_pin.sym} 780 1350 0 0 {name=l154 lab=code2_b}
C {lab_pin.sym} 820 1380 0 1 {name=l155 lab=nbias}
C {lab_pin.sym} 820 1350 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1350 0 0 {name=MD2_2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1320 0 1 {name=l157 lab=unit2_2}
C {lab_pin.sym} 980 1350 0 0 {name=l158 lab=code2_buf}
C {lab_pin.sym} 1020 1380 0 1 {name=l159 lab=dump}
C {lab_pin.sym} 1020 1350 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1220 0 0 {name=MU2_3 L=2 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1190 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1180 1220 0 0 {name=l162 lab=iref}
C {lab_pin.sym} 1220 1250 0 1 {name=l163 lab=unit2_3}
C {lab_pin.sym} 1220 1220 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1350 0 0 {name=MN2_3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1320 0 1 {name=l165 lab=unit2_3}
C {lab_pin.sym} 1180 1350 0 0 {name=l166 lab=code2_b}
C {lab_pin.sym} 1220 1380 0 1 {name=l167 lab=nbias}
C {lab_pin.sym} 1220 1350 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1350 0 0 {name=MD2_3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1320 0 1 {name=l169 lab=unit2_3}
C {lab_pin.sym} 1380 1350 0 0 {name=l170 lab=code2_buf}
C {lab_pin.sym} 1420 1380 0 1 {name=l171 lab=dump}
C {lab_pin.sym} 1420 1350 0 1 {name=l172 lab=vdd}
T {bit 3} -260 1560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1580 0 0 {name=MU3_0 L=2 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1550 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} -20 1580 0 0 {name=l174 lab=iref}
C {lab_pin.sym} 20 1610 0 1 {name=l175 lab=unit3_0}
C {lab_pin.sym} 20 1580 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1710 0 0 {name=MN3_0 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1680 0 1 {name=l177 lab=unit3_0}
C {lab_pin.sym} -20 1710 0 0 {name=l178 lab=code3_b}
C {lab_pin.sym} 20 1740 0 1 {name=l179 lab=nbias}
C {lab_pin.sym} 20 1710 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1710 0 0 {name=MD3_0 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1680 0 1 {name=l181 lab=unit3_0}
C {lab_pin.sym} 180 1710 0 0 {name=l182 lab=code3_buf}
C {lab_pin.sym} 220 1740 0 1 {name=l183 lab=dump}
C {lab_pin.sym} 220 1710 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1580 0 0 {name=MU3_1 L=2 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1550 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 380 1580 0 0 {name=l186 lab=iref}
C {lab_pin.sym} 420 1610 0 1 {name=l187 lab=unit3_1}
C {lab_pin.sym} 420 1580 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1710 0 0 {name=MN3_1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1680 0 1 {name=l189 lab=unit3_1}
C {lab_pin.sym} 380 1710 0 0 {name=l190 lab=code3_b}
C {lab_pin.sym} 420 1740 0 1 {name=l191 lab=nbias}
C {lab_pin.sym} 420 1710 0 1 {name=l192 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1710 0 0 {name=MD3_1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1680 0 1 {name=l193 lab=unit3_1}
C {lab_pin.sym} 580 1710 0 0 {name=l194 lab=code3_buf}
C {lab_pin.sym} 620 1740 0 1 {name=l195 lab=dump}
C {lab_pin.sym} 620 1710 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1580 0 0 {name=MU3_2 L=2 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1550 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 780 1580 0 0 {name=l198 lab=iref}
C {lab_pin.sym} 820 1610 0 1 {name=l199 lab=unit3_2}
C {lab_pin.sym} 820 1580 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1710 0 0 {name=MN3_2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1680 0 1 {name=l201 lab=unit3_2}
C {lab_pin.sym} 780 1710 0 0 {name=l202 lab=code3_b}
C {lab_pin.sym} 820 1740 0 1 {name=l203 lab=nbias}
C {lab_pin.sym} 820 1710 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1710 0 0 {name=MD3_2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1680 0 1 {name=l205 lab=unit3_2}
C {lab_pin.sym} 980 1710 0 0 {name=l206 lab=code3_buf}
C {lab_pin.sym} 1020 1740 0 1 {name=l207 lab=dump}
C {lab_pin.sym} 1020 1710 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1580 0 0 {name=MU3_3 L=2 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1550 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 1180 1580 0 0 {name=l210 lab=iref}
C {lab_pin.sym} 1220 1610 0 1 {name=l211 lab=unit3_3}
C {lab_pin.sym} 1220 1580 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1710 0 0 {name=MN3_3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1680 0 1 {name=l213 lab=unit3_3}
C {lab_pin.sym} 1180 1710 0 0 {name=l214 lab=code3_b}
C {lab_pin.sym} 1220 1740 0 1 {name=l215 lab=nbias}
C {lab_pin.sym} 1220 1710 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1710 0 0 {name=MD3_3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1680 0 1 {name=l217 lab=unit3_3}
C {lab_pin.sym} 1380 1710 0 0 {name=l218 lab=code3_buf}
C {lab_pin.sym} 1420 1740 0 1 {name=l219 lab=dump}
C {lab_pin.sym} 1420 1710 0 1 {name=l220 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1580 0 0 {name=MU3_4 L=2 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1550 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 1580 1580 0 0 {name=l222 lab=iref}
C {lab_pin.sym} 1620 1610 0 1 {name=l223 lab=unit3_4}
C {lab_pin.sym} 1620 1580 0 1 {name=l224 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1710 0 0 {name=MN3_4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1680 0 1 {name=l225 lab=unit3_4}
C {lab_pin.sym} 1580 1710 0 0 {name=l226 lab=code3_b}
C {lab_pin.sym} 1620 1740 0 1 {name=l227 lab=nbias}
C {lab_pin.sym} 1620 1710 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1710 0 0 {name=MD3_4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1680 0 1 {name=l229 lab=unit3_4}
C {lab_pin.sym} 1780 1710 0 0 {name=l230 lab=code3_buf}
C {lab_pin.sym} 1820 1740 0 1 {name=l231 lab=dump}
C {lab_pin.sym} 1820 1710 0 1 {name=l232 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1580 0 0 {name=MU3_5 L=2 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1550 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 1980 1580 0 0 {name=l234 lab=iref}
C {lab_pin.sym} 2020 1610 0 1 {name=l235 lab=unit3_5}
C {lab_pin.sym} 2020 1580 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1710 0 0 {name=MN3_5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1680 0 1 {name=l237 lab=unit3_5}
C {lab_pin.sym} 1980 1710 0 0 {name=l238 lab=code3_b}
C {lab_pin.sym} 2020 1740 0 1 {name=l239 lab=nbias}
C {lab_pin.sym} 2020 1710 0 1 {name=l240 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1710 0 0 {name=MD3_5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1680 0 1 {name=l241 lab=unit3_5}
C {lab_pin.sym} 2180 1710 0 0 {name=l242 lab=code3_buf}
C {lab_pin.sym} 2220 1740 0 1 {name=l243 lab=dump}
C {lab_pin.sym} 2220 1710 0 1 {name=l244 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1580 0 0 {name=MU3_6 L=2 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1550 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 2380 1580 0 0 {name=l246 lab=iref}
C {lab_pin.sym} 2420 1610 0 1 {name=l247 lab=unit3_6}
C {lab_pin.sym} 2420 1580 0 1 {name=l248 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1710 0 0 {name=MN3_6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1680 0 1 {name=l249 lab=unit3_6}
C {lab_pin.sym} 2380 1710 0 0 {name=l250 lab=code3_b}
C {lab_pin.sym} 2420 1740 0 1 {name=l251 lab=nbias}
C {lab_pin.sym} 2420 1710 0 1 {name=l252 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1710 0 0 {name=MD3_6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1680 0 1 {name=l253 lab=unit3_6}
C {lab_pin.sym} 2580 1710 0 0 {name=l254 lab=code3_buf}
C {lab_pin.sym} 2620 1740 0 1 {name=l255 lab=dump}
C {lab_pin.sym} 2620 1710 0 1 {name=l256 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1580 0 0 {name=MU3_7 L=2 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1550 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 2780 1580 0 0 {name=l258 lab=iref}
C {lab_pin.sym} 2820 1610 0 1 {name=l259 lab=unit3_7}
C {lab_pin.sym} 2820 1580 0 1 {name=l260 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1710 0 0 {name=MN3_7 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1680 0 1 {name=l261 lab=unit3_7}
C {lab_pin.sym} 2780 1710 0 0 {name=l262 lab=code3_b}
C {lab_pin.sym} 2820 1740 0 1 {name=l263 lab=nbias}
C {lab_pin.sym} 2820 1710 0 1 {name=l264 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1710 0 0 {name=MD3_7 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1680 0 1 {name=l265 lab=unit3_7}
C {lab_pin.sym} 2980 1710 0 0 {name=l266 lab=code3_buf}
C {lab_pin.sym} 3020 1740 0 1 {name=l267 lab=dump}
C {lab_pin.sym} 3020 1710 0 1 {name=l268 lab=vdd}
