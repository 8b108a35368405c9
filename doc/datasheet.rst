lagoon-gain datasheet
=====================

lagoon-gain amplifies a 2.4 GHz signal between two 50 ohm ports on SKY130. The
input device M1 (nfet_01v8, 240 um in 240 fingers of 1 um) sits under a cascode
M2 whose gate is held at 0.85 vdd through 1 kohm and 1.6 pF. At 3 mA M1 runs near
weak inversion (0.0125 mA/um), so its gm follows the bias current and the trim
can move the gain. Lg and Ls match the input together with Cex, a 0.07 pF MIM
capacitor across M1's gate and source. Ls (0.4 nH) with M1's source path brings
the input's real part to about 50 ohm, and Lg (9.4 nH) resonates the input in
the band with the ESD protection on rfin beside the 100 fF pad. Ld with R_damp across it loads the drain, and
a series Cs with a shunt Cp match the output to 50 ohm with a loaded Q near 2,
best a little above the band. The input alone tilts S21 down across the band,
because the drain's short-circuit current falls as 1/f, and the output rises
against it, so S21 stays flat across 2.400 to 2.4835 GHz. Lg, Ls and Ld are
lumped models with a Q of 15 outside the core.

The bias comes from a replica M3 (M1 / 10, one row of M1's drawn fingers) under a
cascode replica M4 whose gate shares M2's bias, so M3's drain follows M1's. The
cascode bias, 0.85 vdd, comes from a divider of 20 equal res_high_po segments in
the mirror (5 uA). A 40 kohm res_high_po resistor carries the bias into M1's
gate. The trim DAC feeds the mirror with 12.5 uA units (two 6 um fingers of the
reference's 6.25 uA each): a base of 200 uA and code units on top, so
I(code) = I_nom (2/3 + code / 24), where I_nom = 300 uA is the reference at which
M1 carries 3.0 mA. Code 0 gives 0.67 I_nom, code 8 gives I_nom and code 15 gives
1.29 I_nom, the specification's span of about 0.7 to 1.3. Unused DAC units go to
a dump load that copies M3, so the DAC draws the same current at every code. A
power-down switch pulls the DAC's PMOS gate line to vdd and nbias to vss.

rfin is the one pin that reaches a gate, and lna_esd protects it: a primary
diode from rfin to vdd (diode_pd2nw_05v5) and one from vss to rfin
(diode_pw2nd_05v5), each six stripes of 0.5 x 40 um beside the pin, a secondary
pair of 0.5 x 5 um diodes on M1's gate, and an RC-triggered clamp from vdd to
vss. The clamp is a 2000 um nfet_01v8 whose gate an inverter drives from a
195 kohm and 5.4 pF trigger (about 1 us). In a zap the positive current runs
through the upper diode into vdd and through the clamp to vss, the negative
through the clamp and the lower diode, and the secondary pair keeps the edge
that Cin passes through Lg off M1's oxide.

The core, the mirror, the DAC, the power-down switch and the protection are
drawn in Magic. Unless another run is named, every figure in this datasheet
comes from ``signoff run signoff/lna.toml`` of this revision, with those five
blocks extracted (capacitance only), and lna_ctrl synthesised to kit cells.
Three estimates stand in lna_analog for what a capacitance-only extraction and
the kit's plain diode models cannot see: M1's gate resistance (1.7 ohm) and
M1's source path to the vss plane under Ls (1.4 ohm and 27 pH), both computed
from the drawn shapes, and the primary diodes' series resistance at amperes
(1.11 ohm, the value of the kit's own ESD diode models).
Figures marked "model" come from the Verilog-A model (model/lna.va) that the
model bench builds from block runs at the same corner. The README's table gives
the schematic figure beside each extracted one.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - rfin, rfout
     - analog
     - 50 ohm RF input and output, AC coupled inside; rfin carries the ESD
       protection (2 kV HBM, both polarities)
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V. K stays above 1 only when the feed to vdd is damped at
       least as well as the sp bench's 0.5 nH in series with 1 ohm. With 0.5 nH
       and 0.2 ohm, K falls below 1 at every corner.
   * - iref
     - analog
     - reference; the SoC pulls 50 uA out of it. The pin sits at 0.36 V at ss,
       -40 C and 1.71 V with code 15 (0.54 V at tt), so the SoC's sink must hold
       its current down to 0.36 V
   * - clk
     - input
     - register clock, 50 MHz; may be stopped once ready is high
   * - rst_n
     - input
     - asynchronous reset, active low
   * - we
     - input
     - writes wdata into the register at addr on the next rising clock edge
   * - addr
     - input
     - 0 selects CODE, 1 selects CTRL
   * - wdata[3:0]
     - input
     - write data
   * - ready
     - output
     - high once the bias has settled after enable

Registers
---------

.. list-table::
   :header-rows: 1

   * - register
     - addr
     - bits
     - reset
     - meaning
   * - CODE
     - 0
     - 3:0
     - 8
     - trim code to the DAC
   * - CTRL
     - 1
     - 0
     - 0
     - enable; 0 holds the bias in power-down

Writing CTRL never changes CODE, so a power-down and wake-up keeps the trimmed
code. Setting the enable clears pd, and ready rises on the 64th clock edge after
that write (1.28 us at 50 MHz; the tran bench reads 1280.6 ns at tt). Clearing the
enable sets pd and clears ready on the edge of the write. The SoC must write CODE
again after every reset. The clock can be stopped once ready is high. Note that
the 48th harmonic of a 50 MHz clock falls on 2.4 GHz, so the clock should not
run while the LNA receives.

Electrical characteristics
--------------------------

After trim: the code is picked at 27 C and 1.8 V with the corner's process and
held at the corner's supply and temperature. "ext" marks the extracted blocks,
"model" the Verilog-A model. Corners: tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C,
passives high), ss_cold (1.71 V, -40 C, passives high), ff_cold (1.89 V, -40 C,
passives low).

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - from
   * - S21 at 2.4 GHz (dB)
     - at least 10
     - 14.19
     - 13.49
     - 15.07
     - 14.99
     - ext, sp bench
   * - NF at 2.4 GHz, 290 K source (dB)
     - at most 4.5 (3.5 at tt, stretch)
     - 2.26
     - 2.86
     - 1.78
     - 1.63
     - ext, sp bench
   * - S11 at 2.4 GHz (dB)
     - at most -8
     - -14.9
     - -16.2
     - -18.4
     - -14.4
     - ext, sp bench
   * - S11 at 2.44 GHz (dB)
     - at most -10
     - -17.9
     - -19.7
     - -22.9
     - -17.3
     - ext, sp bench
   * - S11 at 2.4835 GHz (dB)
     - at most -10
     - -21.9
     - -23.8
     - -26.1
     - -21.5
     - ext, sp bench
   * - S22 at 2.400 GHz (dB)
     - at most -10
     - -14.0
     - -12.7
     - -13.4
     - -12.0
     - ext, sp bench
   * - S22 at 2.4835 GHz (dB)
     - at most -10
     - -16.8
     - -12.7
     - -13.4
     - -15.8
     - ext, sp bench
   * - S21 flatness, 2.400 to 2.4835 GHz (dB)
     - at most 0.3
     - 0.05
     - 0.15
     - 0.19
     - 0.07
     - ext, sp bench
   * - S21 at 1.9 GHz less S21 at 2.44 GHz (dB)
     - printed
     - -4.1
     - -3.4
     - -3.1
     - -4.6
     - ext, sp bench
   * - S21 at 4.8 GHz less S21 at 2.44 GHz (dB)
     - printed
     - -19.7
     - -20.9
     - -20.4
     - -18.2
     - ext, sp bench
   * - least Rollett K, 0.1 to 10 GHz, vdd fed through 0.5 nH and 1 ohm
     - above 1
     - 1.65
     - 1.84
     - 1.69
     - 1.47
     - ext, sp bench
   * - greatest \|Δ\|, 0.1 to 10 GHz
     - below 1
     - 0.998
     - 0.998
     - 0.998
     - 0.998
     - ext, sp bench
   * - trim code picked
     - 
     - 8
     - 8
     - 8
     - 10
     - ext, sp bench
   * - \|S21 - typical\| with the picked code, 27 C, 1.8 V (dB)
     - at most 1.0
     - 0.00
     - 0.01
     - 0.01
     - 0.03
     - ext, sp bench
   * - the same with the reset code 8, untrimmed (dB)
     - printed
     - 0.00
     - 0.01
     - 0.01
     - 0.24
     - ext, sp bench
   * - tone gain after power-up, reset, writes and wake-up (dB)
     - at least 10
     - 14.11
     - 13.38
     - 14.96
     - 14.92
     - ext, tran bench
   * - supply power (mW)
     - at most 12 at tt
     - 5.65
     - 5.29
     - 5.14
     - 6.42
     - ext, tran bench
   * - macro's own power-down current (uA)
     - printed
     - 5.3
     - 7.2
     - 4.7
     - 6.0
     - ext, tran bench
   * - wake-up, enable write to ready (ns)
     - 64 clocks
     - 1280.5
     - 1280.7
     - 1280.7
     - 1280.4
     - ext, tran bench
   * - \|model S21 - transistor S21\| (dB)
     - at most 0.5
     - 0.04
     - 0.05
     - 0.05
     - 0.05
     - model against ext, model bench
   * - NF of the model at 2.4 GHz (dB)
     - none
     - 2.28
     - 2.95
     - 1.84
     - 1.60
     - model
   * - IIP3 (dBm)
     - at least -12 at tt (-10 stretch)
     - -2.8
     - -4.9
     - -5.2
     - -3.0
     - model, model bench
   * - IIP3 of the amplifier's own two-tone (dBm)
     - printed
     - -3.2
     - not run
     - not run
     - not run
     - ext, model bench
   * - input P1dB, fixed bias (dBm)
     - printed
     - -13.6
     - -15.8
     - -15.6
     - -12.5
     - ext, model bench
   * - DAC INL / DNL (LSB)
     - at most 0.5
     - 0.0005 / 0.0002
     - 0.0013 / 0.0005
     - 0.0004 / 0.0002
     - 0.0004 / 0.0002
     - ext, dac bench
   * - DAC codes 0 and 15 over code 8
     - 0.65 to 0.75, 1.25 to 1.35
     - 0.667 / 1.292
     - 0.667 / 1.291
     - 0.667 / 1.292
     - 0.667 / 1.292
     - ext, dac bench

Over 30 fixed-seed mismatch samples on the mirror and the DAC at tt the trimmed
error stays at 0.070 dB or less, while the reset code alone leaves up to 0.35 dB.
The core alone (signoff/lna_core.toml) reads NF 1.96 dB at tt and 2.50 dB at
ss_hot, the mirror's ratio error (signoff/lna_mirror.toml) is at most 5.6%
against 15%, and in power-down M1 carries at most 0.0005 uA with the DAC set to
code 15 while nbias stays under 0.0001 mV (signoff/lna_pd.toml).

ESD protection
--------------

lna_esd is rated for a 2 kV HBM zap on rfin of either polarity, with vss and
with vdd grounded, as the hbm bench simulates it: 100 pF charged to 2 kV behind
1.5 kohm with a 10 ns rise, into rfin of the unpowered macro, the other rail
floating on the macro's own decoupling and the register block left out with its
outputs at vss. The kit has no model of the diodes at amperes or of snapback,
so each primary diode carries the 1.11 ohm of the kit's ESD diode models
(resd_est in lna_analog), and these figures are estimates from the kit's models,
not a qualification. No breakdown figure of the thin oxide is on this machine;
the 4.0 V bound on M1's gate is the project's margin over its 1.8 V rating.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - from
   * - M1's largest \|Vgs\| in the four zaps (V)
     - at most 4.0
     - 2.96
     - 3.03
     - 3.11
     - 2.76
     - ext, hbm bench
   * - M1's largest \|Vgd\| in the four zaps (V)
     - at most 4.0
     - 2.96
     - 3.03
     - 3.11
     - 2.76
     - ext, hbm bench
   * - clamp's peak, vdd to vss (V)
     - printed
     - 2.08
     - 2.29
     - 2.07
     - 1.73
     - ext, hbm bench
   * - rfin's peak in the zaps (V)
     - printed
     - 4.54
     - 4.64
     - 4.65
     - 4.32
     - ext, hbm bench
   * - rfin's peak, lna_esd alone, 1.33 A for 150 ns (V)
     - at most 5.0
     - 4.64
     - 4.74
     - 4.74
     - 4.40
     - ext, esd bench
   * - lna_esd's supply current at vdd, powered (nA)
     - printed
     - 6.4
     - 29.9
     - 0.7
     - 1.6
     - ext, esd bench
   * - lna_esd's capacitance at its rfin pin (fF)
     - printed
     - 544
     - 569
     - 565
     - 499
     - ext, model_sp bench
   * - lna_esd's capacitance at the gate (fF)
     - printed
     - 9.2
     - 9.9
     - 9.7
     - 8.5
     - ext, model_sp bench

The worst zap is the positive one with vss grounded: the current runs through
the upper diode into vdd and through the clamp, vdd rises to the clamp's 2.1 V
(2.3 V at ss_hot), and Cin carries the pad's edge through Lg to the gate, which
the secondary diode holds a diode drop above vdd. The negative zap with vdd
grounded is its mirror image through the clamp and the lower diode. With the
other rail grounded each zap runs through one diode alone and the gate stays
within 1.2 V. The clamp's trigger holds it on for about 0.75 us (as the 100 ns
ramp below shows), when the zap's current has fallen to under 1% of its peak,
and a zap that lifts a rail past
10 V (a clamp that let go) ends the record, which the planted trigger fault
shows.

The protection adds about 0.55 pF to rfin (its junctions about 0.27 pF and the
drawn wiring as much again) and 9 fF to the gate. At tt (extracted) NF is
2.26 dB with it, against 2.09 dB for the signed-off macro of the last revision,
which carried a 300 fF estimate in its place, and 1.97 dB with no protection at
all (a design run of the sp bench with xesd and resd_est left out). In
operation the clamp stays off: its gate peaks at 0.21 V during the 10 us
supply ramp at tt (0.30 V at the worst corner), and its leakage is part of
the macro's own power-down current. ``make clamp-ramp``, which CI does not run,
ramps vdd in 100 ns instead. The clamp then fires, draws up to 489 mA through
the bench's 1 ohm feed and holds vdd near 1.31 V for about 0.75 us, and lets go
by 1.45 us. The macro then works: the tone gain reads 14.21 and 14.11 dB after
the two wake-ups (14.11 dB after a 10 us ramp), while 1.5 us after the ramp the
trigger is still rising, its inverter draws about 0.2 mA and the supply power
reads 6.01 mW (5.65 mW after a 10 us ramp).

Power-down
----------

In power-down the supply still carries the 50 uA that the SoC pulls out of iref,
because the switch holds the DAC's gate line at vdd. The SoC should stop its
reference in power-down if those 50 uA matter. The tran bench reads 57 uA in all
at tt, and 5.3 uA of the macro's own (7.2 uA at ss_hot), 150 ns after the enable
is cleared. About 5 uA of the macro's own is the cascode bias divider, which
stays on so that M2's gate needs no settling at wake-up, and 6.4 nA at tt
(29.9 nA at ss_hot) is lna_esd's, from its own esd bench.

Trim
----

The trim target is the typical S21, defined as S21 at 2.4 GHz at tt, code 8,
27 C and 1.8 V of the netlist the figures are judged on, now the extracted
blocks. It is kept in one place, ``TYPICAL_S21_DB`` in lagoon_gain/trim.py, and
is 14.19 dB. The sp bench's row trim_target fails at tt when the bench's own
code-8 reading moves more than 0.1 dB from it, so a change to the circuit or the
layout that moves the typical gain must update the target.

At 27 C and 1.8 V the tester reads \|S21\| at 2.4 GHz for the codes that the
procedure asks for. A binary search finds the lowest code whose gain reaches the
target, the code below it is read too, and the nearer of the two is kept, with
five readings at most. When code 15 still reads below the target the result is 15,
and when code 0 already reaches it the result is 0; both are flagged saturated
with the distance from the target. A reading stops the procedure with an error
and no code when it is missing, not a number, outside typical -4 dB to +3 dB, or
when a higher code reads more than 0.2 dB below a lower one. Every code of every
corner reads inside that window (rows trim_reading_low and
trim_reading_high), so a part that needs an end code still gets one.

From code 0 to code 15 S21 moves by 2.5 dB at tt, 0.27 dB a code at the bottom
and 0.09 dB at the top. At 27 C and 1.8 V, code 15 reads 0.80 dB above the target
at ss with res and cap high, and code 0 reads 1.89 dB below it at ff with res and
cap low. The crossed pairs were not rerun with lna_esd; in the last revision's
``make crossing-runs`` code 0 read 0.89 dB below the target at ff with res and
cap high, and at ss with res and cap low code 15 read 0.12 dB below it, so that
part saturated at code 15 and kept 0.12 dB of error against the 1.0 dB that the
trim must hold. The reach is recorded, not budgeted.

The tester runs the procedure through a pipe with ``lagoon-trim``, which asks
for each code on stdout ("read 8") and takes the measured gain in dB from
stdin, then prints code, gain_db, saturated and shortfall_db (the README shows
a session).

S21 at 2.4 GHz at 27 C and 1.8 V for every code, in dB against the target,
from the extracted sp runs (the design review gives the crossed pairs too):

.. list-table::
   :header-rows: 1

   * - code
     - tt
     - ss, res and cap high
     - ff, res and cap low
   * - 0
     - -1.64
     - -1.64
     - -1.89
   * - 1
     - -1.37
     - -1.37
     - -1.62
   * - 2
     - -1.12
     - -1.12
     - -1.37
   * - 3
     - -0.90
     - -0.90
     - -1.14
   * - 4
     - -0.69
     - -0.69
     - -0.93
   * - 5
     - -0.50
     - -0.50
     - -0.74
   * - 6
     - -0.32
     - -0.33
     - -0.56
   * - 7
     - -0.16
     - -0.16
     - -0.40
   * - 8
     - -0.00
     - -0.01
     - -0.24
   * - 9
     - +0.14
     - +0.13
     - -0.10
   * - 10
     - +0.27
     - +0.26
     - +0.03
   * - 11
     - +0.40
     - +0.38
     - +0.16
   * - 12
     - +0.51
     - +0.50
     - +0.28
   * - 13
     - +0.62
     - +0.60
     - +0.39
   * - 14
     - +0.72
     - +0.70
     - +0.49
   * - 15
     - +0.82
     - +0.80
     - +0.59

Noise
-----

The sp bench refers NF to a 290 K source at every corner and prints the share of
each device in the output noise. On the schematic at tt (code 8), from
``signoff sim signoff/lna.toml sp --schematic``:

.. list-table::
   :header-rows: 1

   * - source
     - share of output noise
   * - Lg series loss (Q 15)
     - 36.8 %
   * - M1 (channel and induced gate noise)
     - 34.9 %
   * - M2
     - 10.6 %
   * - M1's gate resistance (1.7 ohm estimate from the drawn fingers)
     - 6.6 %
   * - R_damp
     - 3.8 %
   * - M1's source path (1.4 ohm estimate from the drawn shapes)
     - 3.3 %
   * - Ld series loss
     - 1.4 %
   * - R_bias
     - 1.2 %
   * - Ls series loss
     - 1.0 %
   * - primary diodes' series resistance (1.11 ohm, the kit's ESD models')
     - 0.6 %

The extraction splits M1 and M2 into their fingers; there Lg gives 36.6%, the
gate resistance 6.6%, R_damp 3.8%, the source path 3.4%, R_bias 1.2% and the
primary diodes' 1.11 ohm 0.6% at tt and code 8. The capacitance-only extraction
and the kit's models carry no gate or contact resistance, so the three estimates
are the only ones in the netlist. The protection's cost in NF comes mostly from
the capacitance it adds at rfin, which detunes the input's noise match, rather
than from its own noise.

Stability
---------

The amplifier has no feedback loop and no self-biased block: the bias starts
from the SoC's reference. Rollett K stays above 1.47 and \|Δ\| below 0.999 from
0.1 to 10 GHz at every corner, with 10 MHz steps from 0.6 to 2.0 GHz across the
resonance of the bench's supply feed, 0.5 nH in series with 1 ohm, with the
42 pF decoupling. K's minimum sits near that resonance (0.74 to 0.81 GHz, 1.47
at ff_cold), where the protection's upper diode and its wiring, about 0.23 pF
from rfin to vdd, couple the input into the supply that feeds Ld. Before the
protection, K stayed above 6.4. A feed with less loss or more inductance lowers
K. With 0.5 nH and 0.2 ohm, K falls below 1 at every corner and the macro can
oscillate with a reactive source on rfin. With 1 nH and 1 ohm, K also falls
below 1 at tt. These two feeds' K figures come from sp runs on the extracted
blocks with the bench's feed changed, outside CI. The SoC's feed must damp the
resonance at least as well as the bench's does. \|Δ\| is largest at 0.1 GHz,
where Cin and Cs block both ports and the reflections are close to total.

Linearity and the model
-----------------------

The model (model/lna.va, compiled by OpenVAF at build) is the amplifier's
small-signal equivalent circuit written as its equations: Cin and the pad
capacitances, Lg, Ls and Ld with their series loss, the gate-source capacitance
(Cgs and Cex) and its loss, the gate's shunt and the bias network, the drain's
transconductance with its phase (c_m) and body effect, the source's own
transconductance, the drain's capacitance and R_damp, Cs and Cp, the cubic term
gm3 on the gate-source voltage, and the noise of M1's channel, of the
inductors' loss, of R_damp and of the bias resistor.

The model bench fills every parameter from runs at the corner and the trimmed
code, through the blocks' ports only, so the runs read the same on the
schematic and on the extraction. The bias chain (DAC, mirror and switch) gives
the gate voltage and the bias network's admittance. The core, with a voltage
source on each of its six RF ports, gives its admittance matrix at 2.4 GHz and
the drain's short-circuit noise, from which gm, the capacitances and gamma
follow. The lumped inductors give L and R, Lg with the gate resistance and Ls
with the source path's estimate in series. lna_esd, biased as in the amplifier,
gives its capacitance at rfin (through resd_est) and at the gate, which join the
rfin pad and the gate's shunt. gm3 comes from a two-tone run of the
schematic core at 2.40 and 2.41 GHz, its gate driven and its source and drain
returned through Ls, Ld and the output port. The levels are set from a
single-tone compression sweep of the whole amplifier first, with lna_esd as its
small-signal capacitances (see Design failures, on the diodes' sidewall charge): three levels 5 dB
apart, the highest 10 dB under the input P1dB (-23.6, -28.6 and -33.6 dBm per
tone at tt), where the core's IM3 slope reads 2.91 at tt (2.83 to 3.08 at the
other corners, within 3.0 plus or minus 0.3). The model's S21 is then compared with the whole
transistor amplifier's at the same code, and the model's own two-tone gives its
IIP3.

At tt the model reads IIP3 -2.8 dBm and the amplifier's own two-tone at the same
levels -3.2 dBm (slope 2.99), so the model is 0.4 dB optimistic. The amplifier's
two-tone, like the compression sweep, takes lna_esd as its small-signal
capacitances, because the clamp's 400 extracted fingers more than double its CPU
time; at these levels rfin and the gate swing a few tens of mV, where the diodes
act as their capacitances. It leaves out
the input network's response at twice the carrier and at the tones' difference
frequency. ``make model-sweep``, which CI does not run, runs the model alone from
-50 to -15 dBm per tone with the parameters of the last sign-off at tt, and
writes build/model/sweep.csv and a spectrum (build/model/spectrum.csv). Run on
the sign-off of this revision it gave IIP3 -2.70 dBm with an IM3 slope
of 3.003 over -50 to -35 dBm. The model's cubic is a
weak-nonlinearity polynomial, so it is not run above -15 dBm, and it carries no
compression of its own beyond that.

Logic
-----

lna_ctrl is checked by a self-checking SystemVerilog testbench around a
real-valued model of the analog part (tb/), in Icarus. It checks the reset
values, both registers, ten enable toggles that must leave CODE alone, ready on
exactly the 64th clock after the enabling write with the model's bias settled
within 1%, and pd and ready on the edge of a disabling write: 0 failures. The
reset test drives the inputs unknown and runs with the clock stopped and
running, on the RTL and on the synthesised netlist with the kit's cell models:
0 unknown outputs.

The stock OpenROAD flow (flow/run_flow.sh, sky130hd) places and routes the
block in a 50 x 50 um die (65 cells besides fill and taps) with no routing, DRC
or antenna violation. With a 5% derate, the worst setup slack is 5.40 ns at the
slow corner (ss, -40 C, 1.60 V) and the worst hold slack 0.19 ns at the fast
corner (ff, -40 C, 1.95 V), at a 20 ns clock.

Area
----

.. list-table::
   :header-rows: 1

   * - block
     - size (um)
     - area (um2)
     - from
   * - lna_core
     - 197.2 x 168.6
     - 33,233
     - layout; the 42 pF decoupling takes about 24,000
   * - lna_mirror
     - 91.7 x 27.4
     - 2,517
     - layout
   * - lna_dac
     - 209.7 x 24.7
     - 5,188
     - layout
   * - lna_pd
     - 3.9 x 7.6
     - 30
     - layout
   * - lna_esd
     - 100.8 x 79.2
     - 8,028
     - layout; the trigger's 5.4 pF takes about 2,700
   * - lna_ctrl
     - 50 x 50
     - 2,500
     - routed by the stock flow
   * - macro
     -
     - about 59,000
     - estimate: the blocks (51,496) and 15% for the wiring between them

Touchstone files
----------------

``make touchstone`` writes build/touchstone/lna_CORNER.s2p for the four corners
from the extracted sp runs of the last sign-off (complex S-parameters from 0.1
to 10 GHz at the picked code, 50 ohm). The files are generated and not kept in
the repository.

Plots
-----

``make plots`` draws these from the last sign-off run and the model sweep:
S-parameters (doc/plots/sparameters.png), NF against frequency
(noise_figure.png), Rollett K (stability.png), the trim tables
(trim_table.png), two-tone linearity (linearity.png) and the five layouts.

Not met or not built
--------------------

Every row of the specification is built and met. These limits of the work
remain:

- The macro itself is not assembled in layout. The wires between the blocks are
  5 fF estimates in lna_analog, and the macro's area is an estimate.
- The crossing runs (``make crossing-runs``), ``make core-views``, ``make
  ls-runs`` and ``make decoupling-check`` were not rerun with lna_esd; the figures
  this datasheet quotes from them are the last revision's.
- The ESD figures are simulations on the kit's models. No model here covers
  snapback or the diodes at amperes (the 1.11 ohm is the kit's ESD models'), and
  no breakdown figure of the thin oxide is on this machine, so the 4.0 V bound
  on M1's gate is a margin, not a measured breakdown. CDM is not simulated.
- The compression staircase and the amplifier's own two-tone take lna_esd as its
  small-signal capacitances: ngspice-45 stops on the kit diode's sidewall charge
  once rfin swings 0.1 V below vss, and the clamp's 400 extracted fingers more
  than double the two-tone's CPU time.
- The model is compared with the transistors at 2.4 GHz only; its IIP3 is 0.4 dB
  above the amplifier's own two-tone at tt, and that two-tone runs at tt only.
- The command benches simulate the kit's diodes with rs_int=0, as the kit's own
  ESD diode models instance them; the plain models' few picoohm of series
  resistance only slow ngspice down.
- M1's gate resistance and source path are estimates computed from the drawn
  shapes, because the extraction is capacitance only. The mirror's M3 would drop
  as much on its own source contacts, which no view carries, so M1 runs about 4%
  under its mirrored current in every figure here.
- At ss with res and cap low (a crossing, not a sign-off corner) the trim
  saturated at code 15 and left 0.12 dB of error in the last revision's run.
- The receive mixer behind the LNA is not built.
- The code drivers in the command benches and lna_ctrl's cells are simulated from
  the kit's SPICE netlists, not from their extracted layouts.
- The reference pin needs 0.36 V of compliance at ss_cold and 1.71 V; the DAC's
  reference diode was not widened.
