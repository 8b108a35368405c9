v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lagoon-gain core: inductively degenerated nfet_01v8 cascode. Lg, Ls and Ld are lumped models outside this cell.} -40 -420 0 0 0.4 0.4 {}
T {DC block: 2 x 28 x 28 um = 3.2 pF, 21 ohm at 2.4 GHz.
Larger would slow the gate bias, which charges Cin
through R_bias, past the 1.28 us wake-up.
Bottom plate on rfin, the 50 ohm side.} -80 -300 0 0 0.2 0.2 {}
T {Cex 5.8 x 5.8 um = 0.07 pF across gate and source,
6 x 6 um less the 5 fF of the protection's secondary
diodes on the gate.
With M1's own 0.37 pF the MIM is a fifth of Ctot, so the
cap corners hardly tune the input. Ls 0.4 nH with the
source path's 1.4 ohm brings Re(Zin) to about 50 ohm,
and Lg 9.4 nH resonates the input in the band with the
protection and the pad on rfin (S11 -15 to -22 dB
across the band at tt, extracted, with lna_esd).
Bottom plate on the source, the low-impedance side.} 220 -300 0 0 0.2 0.2 {}
T {M1: 240 um in 240 fingers of 1 um, L 0.15.
0.0125 mA/um at 3 mA, near weak inversion, so gm follows
the trim current (gm ~ I^0.6) instead of saturating, and
Vgs near 0.75 V leaves the DAC stack headroom at 1.71 V.
1 um fingers, contacted at one end, bring the gate
resistance to 1.7 ohm; drawn as ten rows of 24,
each a copy of M3's row. Written finger by finger
(mult 240, each finger's share of the shared diffusion,
the kit's 0.14 / W diffusion squares), as the layout
extracts: the kit scales a corner's threshold shift by
the instance's width, so one W=240 instance would part
from M3 at ss and ff.} 520 -300 0 0 0.2 0.2 {}
T {M2: 40 um in 20 fingers of 2 um, L 0.15, written
finger by finger as the layout extracts.
Narrow enough that its drain adds little to the tank,
wide enough that Vgs2 keeps 0.5 to 0.8 V across M1,
ample for M1 near weak inversion.} 880 -300 0 0 0.2 0.2 {}
T {Cascode gate: 1 kohm from the mirror's cascode bias
(0.85 vdd) and 2 x 20 x 20 um (1.6 pF), so the gate
stays an AC ground and the bias line's pick-up is
filtered. M1 keeps 0.3 to 0.75 V across it.} 1240 -300 0 0 0.2 0.2 {}
T {R_damp 2.85 x 3.5 um, about 0.43 kohm across Ld.
With Ld 6.55 nH (Q 15) it is three quarters of the drain's
real part, which the output match brings to 50 ohm
with a loaded Q near 2, so the MIM corners move the
output by tenths of a dB, not dB.} 1600 -300 0 0 0.2 0.2 {}
T {Output match: series Cs 19 x 19 um (0.75 pF) and
shunt Cp 14 x 14 um (0.41 pF, with the 100 fF load).
With Ld the output is matched best near 2.55 GHz, a
little above the band, so S21 rises across 2.400 to
2.4835 GHz against the input's fall and S22 stays
under -10 dB at both band edges at the MIM corners.} 2000 -300 0 0 0.2 0.2 {}
T {vdd decoupling: 23 x 30 x 30 um = 42 pF.
Puts the resonance with the 0.5 nH feed near
1.1 GHz, far below the carrier.} 2400 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=28 L=28 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=lg_in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=rfin}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C2 model=cap_mim_m3_1 W=5.8 L=5.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=gate}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=source}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=240 ad=0.165 pd=1.33 as=0.165 ps=1.33 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=cascode_source}
C {lab_pin.sym} 580 0 0 1 {name=l6 lab=gate}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=source}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M2 L=0.15 W=2 nf=1 mult=20 ad=0.33 pd=2.33 as=0.36 ps=2.56 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l9 lab=drain}
C {lab_pin.sym} 940 0 0 1 {name=l10 lab=cascode_gate}
C {lab_pin.sym} 980 30 0 0 {name=l11 lab=cascode_source}
C {lab_pin.sym} 980 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=R1 W=1.41 L=4.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l13 lab=cascode}
C {lab_pin.sym} 1300 30 0 0 {name=l14 lab=cascode_gate}
C {lab_pin.sym} 1280 0 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 0 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=2 spiceprefix=X}
C {lab_pin.sym} 1450 -30 0 0 {name=l16 lab=cascode_gate}
C {lab_pin.sym} 1450 30 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1660 0 0 0 {name=R2 W=2.85 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1660 -30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1660 30 0 0 {name=l19 lab=drain}
C {lab_pin.sym} 1640 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2060 0 0 0 {name=C4 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 2060 -30 0 0 {name=l21 lab=drain}
C {lab_pin.sym} 2060 30 0 0 {name=l22 lab=rfout}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 0 0 0 {name=C5 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l23 lab=rfout}
C {lab_pin.sym} 2220 30 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 0 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=23 spiceprefix=X}
C {lab_pin.sym} 2460 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 2460 30 0 0 {name=l26 lab=vss}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=rfin}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=lg_in}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=gate}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=source}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=drain}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=rfout}
C {iopin.sym} -300 -90 0 0 {name=p9 lab=cascode}
C {iopin.sym} -300 -86 0 0 {name=p10 lab=cascode_source}
C {iopin.sym} -300 -83 0 0 {name=p11 lab=cascode_gate}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -60 0 0 {name=p8 lab=vss}
