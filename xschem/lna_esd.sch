v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=rfin}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=gate}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=vss}
T {lagoon-gain RF input protection: dual diodes on rfin, a secondary pair on M1's gate and an RC-triggered rail clamp.} -40 -420 0 0 0.4 0.4 {}
T {Primary diodes: 6 stripes of 0.5 x 40 um each,
486 um of junction perimeter. Sized at 10 mA of
HBM peak per um of perimeter, 133 um for 1.33 A,
with 3.6 times that drawn, so the junctions carry
about the 300 fF the input match was designed for.
The extraction adds 276 fF of wiring on rfin, and
the rows still hold with the pad at about 0.55 pF.
The kit's plain models have no series resistance at
amperes. The 1.11 ohm of its ESD diode models sits
outside this cell, in lna_analog, and the models
hold only from 0 to 5 V reverse.} -80 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 -60 2 0 {name=D_up model=diode_pd2nw_05v5 area=120 perim=486 spiceprefix=X}
C {lab_pin.sym} 0 -90 0 0 {name=l1 lab=rfin}
C {lab_pin.sym} 0 -30 0 0 {name=l2 lab=vdd}
C {sky130_fd_pr/diode.sym} 0 60 2 0 {name=D_down model=diode_pw2nd_05v5 area=120 perim=486 spiceprefix=X}
C {lab_pin.sym} 0 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 0 90 0 0 {name=l4 lab=rfin}
T {Secondary pair on M1's gate: 0.5 x 5 um each.
Cin passes the zap's edge on to the gate through Lg,
a few mA, so 11 um of perimeter has ample margin.
About 5 fF at the gate's bias, taken out of Cex.} 320 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 400 -60 2 0 {name=D_gate_up model=diode_pd2nw_05v5 area=2.5 perim=11 spiceprefix=X}
C {lab_pin.sym} 400 -90 0 0 {name=l5 lab=gate}
C {lab_pin.sym} 400 -30 0 0 {name=l6 lab=vdd}
C {sky130_fd_pr/diode.sym} 400 60 2 0 {name=D_gate_down model=diode_pw2nd_05v5 area=2.5 perim=11 spiceprefix=X}
C {lab_pin.sym} 400 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 400 90 0 0 {name=l8 lab=gate}
T {Trigger: 6 x 0.35 x 35 um of res_high_po, about
195 kohm, and 3 x 30 x 30 um of MIM, 5.4 pF, near
1 us. A 10 us supply ramp leaves the trigger about
0.2 V behind vdd, so the clamp stays off; in a zap
it holds the clamp on for about 0.7 us.} 720 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R_trigger0 W=0.35 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=trigger_1}
C {lab_pin.sym} 780 0 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 920 0 0 0 {name=R_trigger1 W=0.35 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 -30 0 0 {name=l12 lab=trigger_1}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=trigger_2}
C {lab_pin.sym} 900 0 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 0 0 0 {name=R_trigger2 W=0.35 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l15 lab=trigger_2}
C {lab_pin.sym} 1040 30 0 0 {name=l16 lab=trigger_3}
C {lab_pin.sym} 1020 0 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1160 0 0 0 {name=R_trigger3 W=0.35 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1160 -30 0 0 {name=l18 lab=trigger_3}
C {lab_pin.sym} 1160 30 0 0 {name=l19 lab=trigger_4}
C {lab_pin.sym} 1140 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 0 0 0 {name=R_trigger4 W=0.35 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l21 lab=trigger_4}
C {lab_pin.sym} 1280 30 0 0 {name=l22 lab=trigger_5}
C {lab_pin.sym} 1260 0 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=R_trigger5 W=0.35 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l24 lab=trigger_5}
C {lab_pin.sym} 1400 30 0 0 {name=l25 lab=trigger}
C {lab_pin.sym} 1380 0 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C_trigger model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l27 lab=trigger}
C {lab_pin.sym} 1600 30 0 0 {name=l28 lab=vss}
T {Inverter: the pfet, 8 fingers of 5 um, lifts the
clamp's 3 pF gate in under a nanosecond. The nfet,
2 fingers of 2 um, only holds the gate low in operation.} 1840 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -60 0 0 {name=M_trigger_p L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -90 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1880 -60 0 0 {name=l30 lab=trigger}
C {lab_pin.sym} 1920 -30 0 1 {name=l31 lab=clamp_gate}
C {lab_pin.sym} 1920 -60 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 60 0 0 {name=M_trigger_n L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 30 0 1 {name=l33 lab=clamp_gate}
C {lab_pin.sym} 1880 60 0 0 {name=l34 lab=trigger}
C {lab_pin.sym} 1920 90 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1920 60 0 1 {name=l36 lab=vss}
T {Clamp: 2000 um in 400 fingers of 5 um, L 0.15.
Carries 1.33 A with 2.1 V across it at tt and 2.3 V
at ss_hot (under 3 V); off, it leaks under 0.2 uA
even fast and hot. No model here covers snapback, so
the figures at amperes are estimates.} 2240 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=M_clamp L=0.15 W=2000 nf=400 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 2280 0 0 0 {name=l38 lab=clamp_gate}
C {lab_pin.sym} 2320 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2320 0 0 1 {name=l40 lab=vss}
