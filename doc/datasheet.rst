lagoon-gain datasheet
=====================

lagoon-gain amplifies a 2.4 GHz signal between two 50 ohm ports on SKY130. The
input device M1 (nfet_01v8, 240 um in 120 fingers of 2 um) sits under a cascode
M2 whose gate is held at vdd through 1 kohm and 1.6 pF. At 3 mA M1 runs near
weak inversion (0.0125 mA/um), so its gm follows the bias current and the trim
can move the gain. Lg and Ls match the input together with Cex, a 0.08 pF MIM
capacitor across M1's gate and source; the input's real part sits a little
under 50 ohm. Ld with R_damp across it loads the drain, and a series Cs with a
shunt Cp match the output. The output peaks near 2.1 GHz, below the carrier.
There a high MIM corner lowers the tank's peak but passes more of the drain
swing through Cs, and the two nearly cancel, so the MIM corners move S21 at
2.4 GHz by under 0.05 dB. The price is a slope across the band: at tt S21 peaks
at about 17.5 dB near 2.1 GHz and falls by about 0.6 dB from 2.40 to 2.48 GHz
(sp sweep, 100 MHz steps). Lg, Ls and Ld are lumped models with a Q of 15
outside the core.

The bias comes from a replica M3 (M1 / 10, same finger) under a cascode replica
M4, whose gate is at vdd like M2's, so M3's drain follows M1's. A 40 kohm
res_high_po resistor carries the bias into M1's gate. The trim DAC feeds the
mirror with 12.5 uA units: 16 base units and code units on top, so
I(code) = I_nom (2/3 + code / 24), where I_nom = 300 uA is the reference at which
M1 carries 3.0 mA. Code 0 gives 0.67 I_nom, code 8 gives I_nom and code 15 gives
1.29 I_nom. Unused DAC units go to a dump load that copies M3, so the DAC draws
the same current at every code. A power-down switch pulls the DAC's PMOS gate
line to vdd and nbias to vss.

The core, the mirror and the DAC are drawn in Magic. Every figure in this
datasheet comes from the run ``signoff run signoff/lna.toml`` with those three
blocks extracted (capacitance only) and lna_pd as schematic, unless another run
is named. The results over the sign-off's corners, with the schematic figure
beside each, are in the README's table.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - rfin, rfout
     - analog
     - 50 ohm RF input and output, AC coupled inside
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - iref
     - analog
     - reference; the SoC pulls 50 uA out of it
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

Power-down
----------

In power-down the supply still carries the 50 uA that the SoC pulls out of iref,
because the switch holds the DAC's gate line at vdd. The tran bench reads 52 uA
in all at tt, and 0.60 uA of the macro's own (4.6 uA at ss_hot), 150 ns after
the enable is cleared.

Trim
----

The trim target is the typical S21, defined as S21 at 2.4 GHz at tt, code 8,
27 C and 1.8 V of the netlist the figures are judged on, now the extracted
blocks. It is kept in one place, ``TYPICAL_S21_DB`` in lagoon_gain/trim.py, and
is 16.28 dB. The sp bench's row trim_target fails at tt when the bench's own
code-8 reading moves more than 0.1 dB from it, so a change to the circuit or the
layout that moves the typical gain must update the target.

At 27 C and 1.8 V the tester reads \|S21\| at 2.4 GHz for the codes that the
procedure asks for. A binary search finds the lowest code whose gain reaches the
target, the code below it is read too, and the nearer of the two is kept, with
five readings at most. When code 15 still reads below the target the result is 15,
and when code 0 already reaches it the result is 0; both are flagged saturated
with the distance from the target. A reading stops the procedure with an error
and no code when it is missing, not a number, outside typical -4 dB to +3 dB, or
when a higher code reads more than 0.2 dB below a lower one.

From code 0 to code 15 S21 moves by 2.06 dB at tt. At 27 C and 1.8 V, code 15 at
ss with cap high reads 0.33 dB above the target and code 0 at ff with cap low
1.12 dB below it, so every corner trims to a code inside 1 to 14: 8 at tt, 12 at
ss and 7 at ff, with at most 0.05 dB of error.

Noise
-----

The sp bench refers NF to a 290 K source at every corner and prints the share of
each device in the output noise. On the schematic at tt (code 4):

.. list-table::
   :header-rows: 1

   * - source
     - share of output noise
   * - Lg series loss (Q 15)
     - 43 %
   * - M1 (channel, gate and terminal resistances)
     - 42 %
   * - M2
     - 9 %
   * - R_damp
     - 2.6 %
   * - R_bias
     - 1.9 %
   * - Ls series loss
     - 1.0 %
   * - Ld series loss
     - 0.6 %

The extraction splits M1 into its fingers; there Lg gives 45%, R_damp 2.2%,
R_bias 2.0% and Ls 0.9% at tt and code 8.

Stability
---------

The amplifier has no feedback loop and no self-biased block: the bias starts
from the SoC's reference. Rollett K stays above 2.5 and \|Δ\| below 0.999 from
0.1 to 10 GHz at every corner, with 10 MHz steps from 0.6 to 2.0 GHz across the
resonance of the bench's 0.5 nH supply feed with the 42 pF decoupling. \|Δ\| is
largest at 0.1 GHz, where Cin and Cs block both ports and the reflections are
close to total.
