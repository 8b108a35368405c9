Design failures
===============

Each entry is a failure met while designing lagoon-gain, with its cause and the fix.
Figures are from the schematic at tt (27 C, 1.8 V) unless a corner is named. The
first two entries come from width sweeps of the core alone, with an ideal gate
bias and the benches' ports, in a sweep deck that is not kept in the project; the
others come from the project's sp and tran benches.

Input device at 0.15 mA/um
--------------------------
The first core used a 20 um input device at 3 mA, the optimum noise current
density of the reference design. In this kit that density needs a gate-source
voltage of 1.22 V. With Lg and Ls retuned for the match, S21 was 8.7 dB and NF
3.4 dB, so the S21 limit was missed at typical. The mirror diode also sits at
the same 1.22 V, which leaves the DAC's PMOS source and switch no headroom at
1.71 V.

Fix: M1 is 60 um in 30 fingers of 2 um (0.05 mA/um). Vgs drops to 0.95 V, S21
is 15.6 dB and NF 2.1 dB. M2 is 40 um so that 0.73 V stays across M1.

Model binning by total width
----------------------------
The first width sweeps ran without ngspice's hsa compatibility mode. The kit's
MOSFET models then pick their bin from the total width instead of the finger
width, so a 6 um device in 3 fingers failed with "u0 is not positive" at tt and
ff, and the sweep's currents were off.

Fix: every bench sets ``ngbehavior=hsa`` before loading a deck, as the sign-off
tool does for plain decks.

Mirror ratio below ten
----------------------
M3 is M1/10 with the same 2 um finger, but M1 sits at Vds 0.73 V and M3 at its
own Vgs of 0.93 V. M1 then carries 9.0 times M3, and with a 300 uA reference
M1 ran at 2.68 mA at code 8 instead of 3.06 mA.

Fix, at the time: the DAC's PMOS reference diode was 45 um instead of 50 um, so
each unit carried 13.3 uA and I_nom was 333 uA. The cascoded mirror (below) later
brought the ratio back to ten, and the reference went back to 48 um with 300 uA
for I_nom.

Stored trim target
------------------
The trim target was first the budget figure of 13.0 dB. The sp bench compares
it with the typical reading (code 8 at tt, 27 C, 1.8 V) and stopped with an
error, because the schematic read 15.53 dB.

Fix: TYPICAL_S21_DB is taken from that run, and was moved again when Ld and the
benches' reference sink changed (15.63 dB then). It has followed every
extraction since (see First extraction and Output matched in the band).

Transient bench time step
-------------------------
The first transient bench ran with a 10 ps print step. ngspice caps every step
at the print step, so the 3.5 us run with the register block at transistor
level took far more than the bench's time budget (600 ns took 190 s with a
20 ps cap).

With a 1 ns print step and no cap, truncation error control took steps of about
55 ps during the tone and read the gain 1.8 dB low.

Fix: a 1 ns print step, and breakpoints every 25 ps only while the tone is on.
The tran gain is now 0.11 dB below the sp S21 at tt, and a corner takes about
2.5 minutes.

Reference sink below 50 uA
--------------------------
The benches' reference sink first used two 4/1 um NMOS devices. With the iref
pin at 0.53 V (tt) and 0.35 V (ss_cold) against 0.90 V on the sink's diode, it
pulled 48.5 uA and 47.2 uA, and M1 ran at 2.91 mA at code 8 instead of 3.06 mA.

Fix: the sink is 40/4 um in 4 fingers in every bench, as in the dac bench. It
pulls 49.6 uA at tt and 48.9 uA at ss_cold, and M1 carries 2.96 mA at code 8
and tt. Note that the DAC's PMOS reference diode needs 1.3 V
(1.36 V at ss_cold), so the SoC's reference must sink 50 uA at 0.35 V.

Trim reach at ss with cap high
------------------------------
With the output tank centred on 2.4 GHz at tt (Ld 15 nH), the +12.5% MIM corner
cost 0.9 dB of S21 and the -12% corner nothing, because the response was
lopsided. At ss with cap high, 27 C and 1.8 V, code 15 then read 0.78 dB below
the target. S21 follows the current only weakly once the input is matched (code
8 to code 15 lifts it by 0.3 dB), so the trim saturated with 0.78 dB of error
against the 1.0 dB limit.

Fix, in part: Ld is 13.6 nH, so the output peaks a little above 2.4 GHz at tt and
cap high and cap low each cost about 0.5 dB. The trimmed error at ss is now
0.45 dB. The input network stays centred, because moving it too took S11 at cap
low to -7.9 dB. The budget's reach (code 15 at ss and cap high 0.3 dB above the
target) is still missed by 0.45 dB.

Trim reach, three attempts
--------------------------
The first circuit trimmed upward at every lock corner and stopped at code 15 at
ss with 0.45 dB left. The target is code 15 at ss with cap high at least 0.3 dB
above the typical S21 and code 0 at ff with cap low at least 0.3 dB below it,
with every corner and crossing picking a code inside 1 to 14. Two things were
wrong. M1 at 0.05 mA/um sat in velocity saturation, where gm grows only as
about I^0.4, so with a matched input S21 followed the current as I^0.2 and the
whole DAC span moved it by 0.9 dB. The MIM was 80% of the gate capacitance and
nearly all of the output tank's, so both cap corners detuned both networks and
cost about 0.85 dB between them.

The three attempts ran on the schematic with the repaired bias chain (cascoded
mirror, 40 kohm R_bias) in a width sweep of the core that is not kept in the
project. Each table gives S21 at 27 C and 1.8 V at codes 0, 8 and 15, in dB
against that circuit's own code 8 at tt.

.. list-table::
   :header-rows: 1

   * - attempt
     - tt
     - ss, cap high
     - ff, cap low
     - ss, cap low
     - ff, cap high
   * - 1: M1 120 um, input retuned (Cex 12 x 12 um, Lg 9.5 nH, Ls 0.6 nH)
     - -1.05 / 0 / +0.49
     - -1.55 / -0.37 / +0.12
     - -1.55 / -0.48 / +0.01
     - not run
     - not run
   * - 2: M1 180 um, Cin 6.4 pF, output peak moved below 2.4 GHz with a lower Q (Ld 16 nH, Cs 15 x 15 um, R_damp 0.45 kohm)
     - -1.12 / 0 / +0.54
     - -1.63 / -0.41 / +0.19
     - -1.04 / +0.11 / +0.66
     - -1.61 / -0.36 / +0.24
     - -1.10 / +0.04 / +0.60
   * - 3: M1 240 um, Cex 6 x 6 um, Ls 0.35 nH (input real part under 50 ohm)
     - -1.12 / 0 / +0.53
     - -1.69 / -0.34 / +0.32
     - -1.11 / +0.09 / +0.67
     - -1.65 / -0.29 / +0.38
     - -1.15 / +0.06 / +0.65

Attempt 1 raised the trim's slope but left the detuning, so ss with cap high
reached only +0.12 dB and ff with cap low saturated. Attempt 2 moved the output's
peak below the carrier and lowered its Q. There a high MIM corner lowers the
tank's peak but passes more of the drain swing through Cs, and the cap corners'
cost fell to about 0.45 dB between them,
but code 15 at ss with cap high still read only +0.19 dB. Attempt 3 moved M1
close to weak inversion (0.0125 mA/um), where gm follows the current as about
I^0.6, made M1's own capacitance four fifths of Ctot, and set the input's real
part a little under 50 ohm, where S21 follows gm more steeply than the square
root. It met the reach with S11 at -13.8 dB and NF 1.53 dB at tt.

Fix: attempt 3, then retuned after the first extraction and with Cin back at
3.2 pF (see below). The extracted trim tables are kept with the design review.

Mirror ratio with a cascode replica
-----------------------------------
With M1 near weak inversion, a plain diode M3 at its own gate voltage would
differ from M1 in drain voltage by 0.2 to 0.5 V, and the kit's drain-induced
barrier lowering at L 0.15 moves a weak-inversion current by tens of percent
for that. A cascode replica M4 (M2 / 10, gate at vdd) on top of M3 brought the
error at code 15 to 2.1% at ss_cold and 2.6% at ss_hot. At ff_cold and code 0,
though, it read 15.6% against the 15% limit. There nbias (0.81 V) sits only a
few tens of millivolts above M1's drain, so M4 left saturation and pulled M3's
drain 0.13 V below M1's.

A narrower M2 (20 um) lowers M1's drain and gave 12.9%, but S21 fell by 1.7 dB
and the trim reach was lost. Fix: M4 is twice M2 / 10 (8 um), which needs less
gate voltage and stays nearer saturation. The mirror bench reads 12.2% at
ff_cold and code 0 and at most 4.6% elsewhere on the schematic.

Gate settling with a 6.4 pF DC block
------------------------------------
Attempt 3 doubled Cin to 6.4 pF, and R_bias went to 40 kohm for its noise. The
gate charges Cin through R_bias, so its time constant grew to about 270 ns. In
the transient at tt, with the blocks extracted, the gate was still 4.4 mV from
its final value when ready rose, the tone gain read 0.39 dB below the sp bench,
and 150 ns after power-down the macro still drew 10 uA of its own.

Fix: Cin is 3.2 pF again, with Lg retuned. The gate is 0.22 mV from its final
value when ready rises, the tone gain is within 0.09 dB of sp, and the macro's
own power-down current is 0.6 uA.

First extraction
----------------
The first extracted sp run read 15.48 dB at tt and code 8 against 16.33 dB on the
schematic, so trim_target failed by 0.85 dB and the trim at tt saturated at
code 15. The extraction put 44 fF on the gate and 40 fF on the drain. Magic's
extraction also adds the metal4 to metal3 overlap under each MIM top plate, about
5% of each MIM, in parallel with the device. Together they tuned both networks
down in frequency.

Fix: the lumped inductors were retuned on the extracted netlist (Ls from 0.35 to
0.3 nH, Ld from 16 to 14 nH, and Lg from 9.5 to 9 nH, back to 9.5 nH once Cin
was halved), and the trim target was taken again from the extracted typical S21.

The entries below come from the model bench (benches/model.py) at tt with the
blocks extracted, run by hand while it was written.

Bias probe through a 1 F capacitor
----------------------------------
The first bias block run probed the mirror's gate port with an AC source behind
an ideal 1 F capacitor. The operating point came out with the gate at 0 V while
nbias sat at 0.79 V, so the core run that followed had M1 off and gm read
0.3 nS.

Fix: the gate port is probed with an AC current source that carries no DC, and
the admittance is the inverse of the gate's voltage.

OpenVAF dropped a capacitor
---------------------------
The compiled model read 0.5 dB more S21 than its own equations, solved in
Python from the same parameters. Raising c_d or c_source by half did not move
the compiled model at all. OpenVAF had kept only one ddt() of a branch that
carried two, here the drain's shunt capacitance next to the transcapacitance
c_m on the same node pair. Moving a noise statement changed which one was lost.

Fix: each branch's charges are summed into a single ddt(). tests/test_model.py
raises every parameter in turn by half and holds the compiled model to the
equations within 0.002 dB.

Gate loss counted twice in the noise
------------------------------------
The model first gave the gate's real part (0.47 mS) its own thermal noise. The
model then read 2.19 dB of NF against 1.61 dB for the transistors. The drain's
short-circuit noise, from which gamma is taken, already holds that noise.

Fix: the gate's real part is noiseless. The model reads 1.69 dB.

Negative gate shunt at ss
-------------------------
At ss_hot and ss_cold the real part of the gate's own shunt admittance comes
out negative (-30 uS at ss_hot) through the cascode, larger than the bias
network's 21 uS, and the bench stopped on a negative g_bias.

Fix: g_bias is the bias network alone, with its noise, and the core's own gate
shunt is a separate noiseless g_gate, which may be negative.

Tones switched on at full amplitude
-----------------------------------
The first two-tone runs of the whole amplifier started both tones as cosines at
full amplitude. That step charges Cin through R_bias (about 130 ns), and the tail
modulates the gain inside the 100 ns record. IM3 read -55.5 dBm at -33.4 dBm
per tone, which would put IIP3 near -14.5 dBm, with a slope of 2.1.

Fix: the tones rise under a 5 ns raised-cosine envelope and the record starts
at 10 ns. IM3 reads -77.8 dBm there, and the slope is 3.0.

Sum product counted as IM3
--------------------------
When the product at f1 + f2 was added to the phasors of a record, the mean of
"the IM3 products" took in that product as well, and the model's IM3 slope read
2.0.

Fix: the two IM3 products are taken by position, and the sum product was dropped
with gm2 (next entry).

Model IIP3 4 dB optimistic
--------------------------
With gm3 taken from the core with its drain and source held at DC, the model
read IIP3 +0.7 dBm, while the amplifier's own two-tone at the same levels read
-3.5 dBm. Adding a gm2 term fed back through Ls moved the model only to +0.7
dBm. The core with Ld and the output port on its drain gave 3.9 dB more IM3
than with the drain held, and with Ls under its source 3.7 dB more again.

Fix: gm3 is taken from the core in its own surroundings but for the input
network (Ls, Ld and the 50 ohm port), referred to the gate-source voltage, with
the linear part of that voltage's own IM3 taken off. The model carries no gm2.
It reads IIP3 -2.3 dBm, 1.2 dB above the amplifier's own two-tone. What is left
is not modelled: the input network at twice the carrier and at the tones'
difference frequency.

The entries below come from matching the output in the band, drawing lna_pd and
mending the drawn core and mirror. Where a figure names the extraction, it is
from ``signoff sim`` on the extracted blocks; the first two attempts of the
output ran in a sweep deck on the previous extraction of the core with its MIM
and resistor sizes changed in the netlist, which is not kept in the project.

Output matched in the band, three attempts
------------------------------------------
The signed-off output peaked near 2.05 GHz, and S22 at 2.4 GHz read -5 to -6.5
dB. The rows ask for S22 at both band edges at most -10 dB and S21 flat within
0.3 dB across 2.400 to 2.4835 GHz at every corner, with the trim's reach (code
15 at least 0.3 dB above the target at ss, code 0 at least 0.3 dB below it at
ff) now at both passive corners of each process. Figures are the worst over the
lock corners for S22 and flatness, and the 27 C, 1.8 V trim table for the reach.

.. list-table::
   :header-rows: 1

   * - attempt
     - S22 (dB)
     - flatness (dB)
     - code 15 at ss, res and cap high / low
     - code 0 at ff, res and cap low / high
   * - 1: Ld 8 nH, the old Cs, Cp and R_damp
     - -7.9 (ff_cold, 2.400 GHz)
     - 0.29 (ss_cold)
     - +0.86 / -0.43, saturated
     - -1.88 / -0.58
   * - 2: Lg 8.5 nH, Ld 7 nH, R_damp 2.85 x 3.5 um, Cs 19 x 19 um, Cp 14 x 14 um
     - -12.8
     - 0.22
     - not run / -0.08, saturated
     - not run / -0.82
   * - 3: as 2 with a DAC step of I_nom / 12, then retuned on the new extraction (Lg 8.25 nH, Ld 6.75 nH)
     - -13.2
     - 0.23
     - +1.37 / +0.55
     - -5.85 / -4.82

In attempt 1 the output was matched near 2.45 GHz, but the MIM corners moved the
match by about 10% between cap high and cap low, so S22 at the band's low edge
failed at ff_cold while the input's own downward tilt (the drain's short-circuit
current falls as 1/f) left ss at 0.29 dB of flatness. Attempt 2 put the input's
resonance a little above the band as well (Lg 8.5 nH), which halves the input's
tilt (0.18 dB) for about 1.6 dB of S11, and lowered R_damp so that
the output's loaded Q is near 2. S22 and flatness then held, but the res and cap
low corner costs 1 dB of gain at ss (0.43 dB from R_damp, 0.19 dB from the MIM
and 0.4 dB from the process) and the old step of I_nom / 24 could not reach it.
A step of I_nom / 16 gave +0.24 dB. Attempt 3 doubles the step, so code 15 is
1.58 I_nom and code 0 is 0.33 I_nom, far wider than the specification's "about
0.7 to 1.3"; code 0 is never picked. That step broke the mirror at code 0 (next
entry), and the first full extraction read the output 2% low, so Ld went to 6.75
nH and Lg to 8.25 nH. S11 is -10.2 dB at tt.

Mirror at code 0 with the wider step
------------------------------------
With code 0 at 100 uA the cascode replica M4, its gate at vdd, sat in triode:
its source follows nbias (0.73 V at ff_cold) while M1's drain sits under M2's
gate at vdd, 0.99 V. The mirror error read 20.9% at ff_cold on the schematic and
28% with M1 written finger by finger. A plain diode M3 cannot sit at M1's drain
voltage, and a follower that lifts the diode node needs more headroom than the
DAC has at ss_cold.

Fix: M2's and M4's gates share a cascode bias of 0.85 vdd, from a divider of 20
equal res_high_po segments in the mirror (5 uA, on in power-down too). M4 then
saturates at every code and corner, and M1 keeps 0.3 to 0.75 V across it. The
mirror bench reads at most 6.8% on the schematic and 8.3% extracted.

Corner shift scaled by the instance's width
-------------------------------------------
With M3 drawn as one row of 1 um fingers, the extracted mirror read 24 to 25% at
ss and 16% at ff_cold against 5 to 11% on the schematic. Magic extracts every
finger as its own W=1 device, and the kit scales a corner's threshold shift by
the instance's W (0.035 * 7 / W + 0.965), so a 1 um finger moves 25% more than a
W=240 instance. The bench's kit M1, one W=240 nf=240 instance, no longer
matched the extracted M3.

Fix: M1 and M3 are written finger by finger in the schematics (W 1, nf 1, mult
240 and 24, each finger's share of the shared diffusion), and the benches' kit
M1 likewise, so the schematic, the extraction and the benches see one model.

Dummies left in LVS
-------------------
The first core drew the two end fingers of each M1 row with their gates on vss.
The sign-off's LVS drops a dummy only when its gate, source and drain are one
net, so the 20 dummies stayed in the layout's netlist and LVS failed.

Fix: each dummy's gate and outer column are tied to the row's end column, M1's
source in the core and vss in the mirror, so the dummy is off and dropped.

Tone gain read 0.1 dB low
-------------------------
The known-answer test of the transient's tone gain, a sine on uneven steps of up
to 30 ps, read 15.93 dB for 16.00. The bench resampled the simulator's points
linearly onto a fine grid before taking the 2.4 GHz phasor, and linear
interpolation of a 2.4 GHz sine at the tone windows' 25 ps steps loses 0.10 dB.

Fix: the tone's amplitude is a least-squares fit of the tone, its second and
third harmonics and an offset to the simulator's own points. The test reads
16.00 dB, and the transient's gain now sits 0.07 dB below the sp bench at tt.

Drain line slip invisible at 2.4 GHz
------------------------------------
The planted layout slip, the drain pin on the wrong edge so that the drain line
runs under the vss plane, adds 34 fF to the drain. With the output matched above
the band it moved S21 at 2.4 GHz by +0.02 dB and S22 by -1.6 dB, the wrong way
for any row, and the sign-off takes no fault on a wiring budget in a [[goal]].

Fix: the core bench reads the capacitors on the drain from the extracted netlist,
and a row in the core's configuration holds them to 30 fF (20 fF drawn). The slip
reads 58.7 fF.

The entries below come from matching the input for the protection's load,
taking the DAC's span back to the specification and mending the core's ground
return. Figures are from ``signoff sim`` on the extracted blocks at the lock
corners, with the crossings from benches/crossings_lna.toml.

Source return through the tap ring
----------------------------------
The vss pins beside the source pin reached the vss plane only through the 1 um
metal1 tap ring, which joins metal3 at two ties 37 um below: about 3 ohm and
25 pH in series with Ls, carrying M1's RF current. Added by hand under Ls on
the core bench, it cost 1.05 dB of S21 and 0.23 dB of NF at tt. The extraction
is capacitance only, so no row saw it.

Fix: the right vss pin drops on a 2.8 um metal4 strap over the source spine,
and the left one, moved between Cin and Cex, on a 4 um lane of metal3 to
metal5. Computed from the drawn shapes the two straps are 0.17 ohm and 18 pH at
2.4 GHz in parallel. Working out that path also brought out the rest of M1's
source path, which no view carried either: three 185 ohm contacts on each of
130 source columns (0.61 ohm), the rows' metal2 straps and via2 (0.27 ohm) and
the metal3 spine (0.33 ohm). lna_analog carries all of it under Ls as
rsource_est (1.4 ohm) and lsource_est (27 pH), and the noise table lists the
resistor. It costs about 0.5 dB of S21 and 0.1 dB of NF at tt against a bare
source.

Input matched for the protection's load, two attempts
-----------------------------------------------------
With 300 fF more at rfin, the protection's estimate, the input whose real part
sat under 50 ohm (Ls 0.3 nH) read S11 -8.9 dB at tt and -7.7 dB at the fast,
85 C, 1.71 V crossing with res and cap low. The new rows ask for S11 at most -10
dB at 2.400, 2.44 and 2.4835 GHz at every corner, with S22 and flatness still
held. Figures are the worst over the lock corners, then over the crossings.

.. list-table::
   :header-rows: 1

   * - attempt
     - S11 (dB)
     - S22 (dB)
     - flatness (dB)
     - NF (dB)
   * - 1: Ls 0.4 nH with the source path's 1.4 ohm and 27 pH, Lg 9.0 nH, Ld 6.6 nH
     - -12.2 (ff_cold, 2.400 GHz); -11.2 at the crossing
     - -12.1; -11.7
     - 0.16; 0.15
     - 2.67 (ss_hot)
   * - 2: as 1 with Lg 9.4 nH and Ld 6.55 nH
     - -14.6 (ff_cold, 2.400 GHz); -13.3 at the crossing
     - -11.8; -11.3
     - 0.23; 0.22
     - 2.64 (ss_hot)

Attempt 1 met every row, but its input resonated near 2.55 GHz, above the band,
so S11 at the band's low edge kept the least margin and the fast, hot crossing
read -11.2 dB there. Attempt 2 brings the resonance into the band (S11 -14.9,
-16.3 and -16.8 dB at the three frequencies at tt). The input's own tilt then
grows, and a slightly smaller Ld lets the output rise across the band by as
much, so flatness stays at 0.23 dB at ss_cold. A larger Lg (9.5 nH) centres S11
better still but leaves flatness at 0.26 dB, and 6.5 nH of Ld to pay for it
takes S22 to -11.0 dB at ss with res and cap low.

Views apart by 0.22 dB of S21
-----------------------------
With the cascode node's loads in the estimate, the schematic core read S11 within
0.03 dB of the extraction but S21 0.22 dB below it (14.90 against 15.12 dB at
tt), and with no loads at all the bare devices differed by as much. The
schematic wrote M1, M2 and M3 with the symbol's 0.29 / W squares of diffusion at
drain and source and M2 as one W=40 instance, while the extraction writes every
finger as its own device with the kit's default of 0.14 / W. The extraction's
93 um2 of source junction (a dummy device at each row end) moved S21 by only
0.025 dB.

Fix: the schematic writes M1, M2 and M3 finger by finger with the kit's 0.14 / W,
as the extraction does. ``make core-views`` now reads the views 0.004 dB apart
in S21 and 0.07 dB in S11 at tt, 0.012 and 0.08 dB at ss_hot.

DAC span back to the specification
----------------------------------
The DAC's step of I_nom / 12 (codes 0.33 to 1.58 of I_nom) bought reach that no
row needed, and put codes 0 and 1 outside the trim's reading window at tt. With
the step back at I_nom / 24 (0.67 to 1.29), ss with res and cap low saturates at
code 15 with 0.12 dB left against the 1.0 dB of trim_hold, and every code of
every lock corner reads within -1.9 and +0.8 dB of the target.

Power-up ramp fires the clamp
-----------------------------
With lna_esd in the macro, the tran bench's 100 ns supply ramp looked like a zap
to the clamp. The trigger stayed low, the clamp held vdd at 1.32 V through the
bench's 1 ohm feed for most of a microsecond, and the bench ran past its 20
minute limit at tt.

Fix: the tran bench ramps vdd over 10 us, as an SoC supply does, with a step cap
of 10 ns on the ramp and a breakpoint every 1 ns after it. The clamp's gate then
peaks at 0.21 V during the ramp at tt (extracted), and the ramp costs about 1,000
time points. ``make clamp-ramp`` keeps the 100 ns case as a record: the clamp
draws up to 489 mA and holds vdd near 1.31 V, lets go by 1.45 us, and the tone
gain then reads 14.11 dB as after the slow ramp.

Kit diodes and picosecond steps
-------------------------------
The first hbm runs took minutes per zap, and the tran bench took five times its
old CPU time. The kit's plain diode models put 600e-12 / area ohm in series, a
few picoohm for these diodes. ngspice solves that as an extra node of about
1e11 S, and a diode near or in conduction then needs dozens of Newton iterations
a step (26,300 iterations for 681 steps in the first 100 ns of a zap on the
extracted block). With rs_int=0 on the diodes, as the kit's own ESD models
instance them, the same 100 ns took 926 iterations and 6.5 s instead of 141 s.

Fix: the command benches include the cells with rs_int=0 on every kit diode
(rfbench.diodes_without_resistance). The hbm deck runs under a command bench for
this reason instead of as a plain deck.

Diode sidewall charge past 0.1 V forward
----------------------------------------
The model bench's compression staircase stopped at -7.5 dBm with "timestep too
small". rfin swings past 0.1 V below vss there, and ngspice-45 computes a
diode's sidewall charge beyond fcs times its sidewall potential (0.1 V for
diode_pw2nd_05v5) with the bottom junction's coefficient instead of the
sidewall's. The charge steps by about 6 fC at the boundary. A voltage ramp across
one 120 um2 diode shows it directly: 3.7 uA of displacement current below 0.1 V
and 1.12 mA above. Zeroing rs_int does not help, and no option of gear, trtol,
chgtol or reltol got past it.

Fix: the staircase alone takes lna_esd as its small-signal capacitances at the
corner, measured by the model bench's protection block run. The staircase only
places the two-tone levels. The hbm zaps cross the boundary too, once each way
at most; they complete at every corner, and their figures come from the
kilovolt-scale currents, not from femtocoulombs.

hbm deck options lost on reset
------------------------------
The first hbm deck set its options in .control and looped over the zaps with
alterparam and reset. reset restores the netlist's options, so every zap but
the first ran with the default tolerances, and alterparam read 1G as 1, so vdd
was grounded through 1 ohm in the zap meant to float it. The string compare of
the loop variable read ``vss`` as a vector name.

Fix: the options sit in a .option line, the grounds loop over plain numbers
(1e-3 and 1e9 ohm), and each zap sets its stop conditions after its reset.

Wiring load of the protection on rfin
-------------------------------------
The primary diodes were sized at 3.6 times the perimeter rule so that their
junctions alone would carry about the 300 fF the input was matched for. The
extraction adds 276 fF of wiring on rfin (137 fF to vss and 138 fF to vdd), of
which about 150 fF sits in the generator's stripe-and-ring geometry and 110 fF
in the straps along the stripes. The pad then carries about 0.55 pF. At tt
(extracted) S11 reads -14.9, -17.9 and -21.9 dB across the band against -14.9,
-16.3 and -16.8 dB with the 300 fF estimate, and NF 2.26 dB against 2.09 dB with
the estimate and 1.97 dB with no protection at all. Every row holds, so the
input network was not retuned. Rollett K's minimum fell from 7.8 to 1.7 at tt
near 0.8 GHz, where the pad's coupling to vdd meets the supply feed's
resonance.

Clamp fingers and CI time
-------------------------
The clamp extracts as 400 devices of one 5 um finger. With them the model
bench's transistor two-tone at tt took 15.8 s per 4 ns of record against 7.1 s
without lna_esd, which pushed the model bench at tt to 22 minutes, and the
crossed-bits fault reran it at every corner. The tran bench took 18 to over 20
minutes a corner under the sign-off's load.

Fix: the transistor two-tone takes lna_esd as its small-signal capacitances,
like the compression staircase (rfin and the gate swing a few tens of mV at its
levels), a short model bench without the linearity runs carries the
crossed-bits fault (row model_s21_sp), the longest benches start first, and the
blocks' own configurations run beside lna.toml. The clamp was not redrawn with
wider fingers: that would save about a quarter of the tran bench's time, at the
cost of straps along each finger for the current rule.

Schematic view without the protection's wiring
----------------------------------------------
The first schematic runs with lna_esd read NF 2.08 dB, S11 -15.9 dB at
2.4835 GHz and K 2.66 at tt, against 2.26 dB, -21.9 dB and 1.65 extracted:
lna_esd's schematic carried its junctions but none of the 276 fF of wiring on
rfin.

Fix: spice/loads/lna_esd.spice carries the extraction's wiring (137 fF from rfin
to vss, 138 fF to vdd, 4 fF on the gate) while the block runs as schematic, as
the other drawn blocks' loads do. The schematic then reads NF 2.26 dB, S11 -15.3,
-18.3 and -22.0 dB across the band and K 1.63 at tt.
