v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=nbias}
C {opin.sym} -400 -70 0 0 {name=p2 lab=gate}
C {opin.sym} -400 -55 0 0 {name=p5 lab=cascode}
C {iopin.sym} -400 -40 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -10 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M3 L=0.15 W=1 nf=1 mult=24 ad=0.165 pd=1.33 as=0.165 ps=1.33 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l1 lab=replica}
C {lab_pin.sym} -20 80 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 110 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 80 0 1 {name=l4 lab=vss}
T {M3: M1 / 10, 24 fingers of 1 um drawn as one row of
M1 with its end dummies, so M1 carries ten times the M3
current and the stress at the row ends matches. Written
finger by finger (mult 24) like M1, with the kit's
0.14 / W diffusion squares as the layout extracts.} 100 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=M4 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l5 lab=nbias}
C {lab_pin.sym} -20 -40 0 0 {name=l6 lab=cascode}
C {lab_pin.sym} 20 -10 0 1 {name=l7 lab=replica}
C {lab_pin.sym} 20 -40 0 1 {name=l8 lab=vss}
T {M4: cascode replica on the cascode bias like M2's
gate, so M3's drain follows M1's drain over supply,
process and code. Twice M2 / 10, so it still
saturates at code 0 at ff, cold and 1.89 V.} 100 -100 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=R_top0 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1300 30 0 1 {name=l21 lab=divider_top1}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1420 0 0 0 {name=R_top1 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 -30 0 1 {name=l23 lab=divider_top1}
C {lab_pin.sym} 1420 30 0 1 {name=l24 lab=divider_top2}
C {lab_pin.sym} 1400 0 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1540 0 0 0 {name=R_top2 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1540 -30 0 1 {name=l26 lab=divider_top2}
C {lab_pin.sym} 1540 30 0 1 {name=l27 lab=cascode}
C {lab_pin.sym} 1520 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1660 0 0 0 {name=R_bottom0 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1660 -30 0 1 {name=l29 lab=cascode}
C {lab_pin.sym} 1660 30 0 1 {name=l30 lab=divider_bottom1}
C {lab_pin.sym} 1640 0 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1780 0 0 0 {name=R_bottom1 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1780 -30 0 1 {name=l32 lab=divider_bottom1}
C {lab_pin.sym} 1780 30 0 1 {name=l33 lab=divider_bottom2}
C {lab_pin.sym} 1760 0 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 0 0 0 {name=R_bottom2 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -30 0 1 {name=l35 lab=divider_bottom2}
C {lab_pin.sym} 1900 30 0 1 {name=l36 lab=divider_bottom3}
C {lab_pin.sym} 1880 0 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2020 0 0 0 {name=R_bottom3 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2020 -30 0 1 {name=l38 lab=divider_bottom3}
C {lab_pin.sym} 2020 30 0 1 {name=l39 lab=divider_bottom4}
C {lab_pin.sym} 2000 0 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2140 0 0 0 {name=R_bottom4 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2140 -30 0 1 {name=l41 lab=divider_bottom4}
C {lab_pin.sym} 2140 30 0 1 {name=l42 lab=divider_bottom5}
C {lab_pin.sym} 2120 0 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2260 0 0 0 {name=R_bottom5 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2260 -30 0 1 {name=l44 lab=divider_bottom5}
C {lab_pin.sym} 2260 30 0 1 {name=l45 lab=divider_bottom6}
C {lab_pin.sym} 2240 0 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2380 0 0 0 {name=R_bottom6 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2380 -30 0 1 {name=l47 lab=divider_bottom6}
C {lab_pin.sym} 2380 30 0 1 {name=l48 lab=divider_bottom7}
C {lab_pin.sym} 2360 0 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 0 0 0 {name=R_bottom7 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 -30 0 1 {name=l50 lab=divider_bottom7}
C {lab_pin.sym} 2500 30 0 1 {name=l51 lab=divider_bottom8}
C {lab_pin.sym} 2480 0 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2620 0 0 0 {name=R_bottom8 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2620 -30 0 1 {name=l53 lab=divider_bottom8}
C {lab_pin.sym} 2620 30 0 1 {name=l54 lab=divider_bottom9}
C {lab_pin.sym} 2600 0 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2740 0 0 0 {name=R_bottom9 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2740 -30 0 1 {name=l56 lab=divider_bottom9}
C {lab_pin.sym} 2740 30 0 1 {name=l57 lab=divider_bottom10}
C {lab_pin.sym} 2720 0 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2860 0 0 0 {name=R_bottom10 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2860 -30 0 1 {name=l59 lab=divider_bottom10}
C {lab_pin.sym} 2860 30 0 1 {name=l60 lab=divider_bottom11}
C {lab_pin.sym} 2840 0 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2980 0 0 0 {name=R_bottom11 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2980 -30 0 1 {name=l62 lab=divider_bottom11}
C {lab_pin.sym} 2980 30 0 1 {name=l63 lab=divider_bottom12}
C {lab_pin.sym} 2960 0 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3100 0 0 0 {name=R_bottom12 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3100 -30 0 1 {name=l65 lab=divider_bottom12}
C {lab_pin.sym} 3100 30 0 1 {name=l66 lab=divider_bottom13}
C {lab_pin.sym} 3080 0 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3220 0 0 0 {name=R_bottom13 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3220 -30 0 1 {name=l68 lab=divider_bottom13}
C {lab_pin.sym} 3220 30 0 1 {name=l69 lab=divider_bottom14}
C {lab_pin.sym} 3200 0 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3340 0 0 0 {name=R_bottom14 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3340 -30 0 1 {name=l71 lab=divider_bottom14}
C {lab_pin.sym} 3340 30 0 1 {name=l72 lab=divider_bottom15}
C {lab_pin.sym} 3320 0 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3460 0 0 0 {name=R_bottom15 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3460 -30 0 1 {name=l74 lab=divider_bottom15}
C {lab_pin.sym} 3460 30 0 1 {name=l75 lab=divider_bottom16}
C {lab_pin.sym} 3440 0 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3580 0 0 0 {name=R_bottom16 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3580 -30 0 1 {name=l77 lab=divider_bottom16}
C {lab_pin.sym} 3580 30 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 3560 0 0 0 {name=l79 lab=vss}
T {Cascode bias for M2 and M4: 20 equal segments of
0.35 x 19 um, 3 above and 17 below, so the bias is 0.85 vdd
at every corner and supply. M1 and M3 then keep equal drain
voltages with M4 saturated, down to code 0. About 360 kohm,
5 uA, on in power-down too. Kept at the DAC's step of
I_nom / 24: it also filters vdd on M2's gate, and dropping it
would mean redrawing the mirror and the core's cascode line.} 1300 -120 0 0 0.25 0.25 {}
