Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and saw only the specification and the plan. They worked concrete cases
through it by hand and reported the faults they could show. The plan was then
fixed. A second reading of the plan and the specification added R2-1. The first
complete circuit was then reviewed on its netlists, waveforms and tables
(R3-1 to R3-6), and the plan for layout, model and logic was read against the
project (R4-1 to R4-5). No later review section has been added. The table keeps each finding, the fix, and the test or
run that covers it today.

Unless a row says otherwise, figures come from ``signoff run signoff/lna.toml``
with lna_core, lna_mirror and lna_dac extracted by Magic (capacitance only) and
lna_pd as schematic. The sign-off tool labels these rows "on the schematic"
because lna_pd is not drawn. Schematic figures come from
``signoff sim signoff/lna.toml sp dac tran --schematic``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - covered by, and state
   * - DR-1
     - high
     - At ss with the MIM corner high (+12.5%), a sharp output tank loses 2 to 3.5 dB
       of S21, while the whole trim span lifts S21 by well under 1 dB, so the trimmed
       error at ss misses 1.0 dB.
     - Loaded Q of the output network 3 or less (R_damp across Ld), Cin of 3 pF or
       more, MIM spread budgeted as +12.5% and -12%, and a reach budget: code 15 at
       ss and cap high reads 0.3 dB or more above the target, code 0 at ff and cap
       low 0.3 dB or more below it.
     - The sp bench prints the 16-code S21 table at 27 C and 1.8 V at every corner,
       and make crossing-runs adds the crossed pairs. At tt code 8 reads 16.28 dB
       (the target), code 0 1.37 dB below it and code 15 0.69 dB above. At ss with
       cap high code 15 reads 0.33 dB above the target and at ff with cap low code 0
       reads 1.12 dB below it, so the reach budget is met on both sides (R3-1). The
       lock corners pick codes 8, 12, 12 and 7, none saturated, and trim_hold is at
       most 0.05 dB. Crossed pairs: ss with cap low picks code 11 (0.01 dB of error),
       ff with cap high code 7 (0.01 dB), and ff hot at 1.71 V, trimmed at 27 C and
       1.8 V like ff with cap low, code 7 (0.03 dB). Code 15 at ss with cap low reads
       0.37 dB above the target. Covered, in CI for the lock corners and by a
       recorded run for the crossings.
   * - DR-2
     - high
     - With the 50 ohm source at the corner's temperature, a true 4.5 dB reads 3.93
       dB at 85 C.
     - NF is referred to a 290 K source at every corner.
     - The sp bench's ports are noiseless and its NF takes the source at 290 K.
       tests/test_bench_noise.py runs a matched 3.01 dB pad through that same
       measurement and reads 3.49 dB at 85 C and 2.56 dB at -40 C; tests/test_rf.py
       checks the formula on a pad with a resistive source. The core's own bench
       (signoff/lna_core.toml, row core_nf) uses the same measurement. Covered.
   * - DR-3
     - high
     - With 7 to 15 pF of decoupling the 0.5 nH supply feed resonates near the
       carrier and takes 1 to 5 dB of S21.
     - 42 pF of MIM decoupling in the core, putting the resonance near 1.1 GHz. The K
       sweep has 10 MHz steps from 0.6 to 2.0 GHz.
     - make decoupling-check runs sp with 378 pF more across vdd (ten times the
       core's decoupling) at tt, ss_hot and ff_cold. At the reset code 8, against the
       plain sp runs of the sign-off, S21 moved by +0.01 dB at tt, +0.003 dB at
       ss_hot and +0.03 dB at ff_cold, and NF by less than 0.001 dB, all within 0.2
       dB. k_min stays at 2.36 or more, lowest at 1.0 GHz near the feed's resonance,
       with 10 MHz steps from 0.6 to 2.0 GHz. Covered by a recorded run, not by CI.
   * - DR-4
     - high
     - When every reading is below (or above) the target, a bisection returns an
       index outside 0 to 15.
     - The search returns 15 or 0, flagged saturated with the shortfall, and never
       reads outside 0 to 15.
     - tests/test_trim.py (curves wholly below and above, at most five readings). The
       sp bench prints code and saturated at every corner: codes 8, 12, 12 and 7 at
       the lock corners, none saturated. Covered.
   * - DR-5
     - medium
     - A garbled reading that is still a number (a dropped digit, a power-down
       reading) steers the search to a wrong code.
     - Readings must lie within typical -4 dB to +3 dB, and a higher code may not
       read more than 0.2 dB below a lower one.
     - tests/test_trim.py (dropped digit, decimal shift at the last pair, -25 dB,
       reversed pair, missing and non-numeric readings), also through the pipe of the
       command-line front end. Covered.
   * - DR-6
     - medium
     - A DAC unit of the wrong size hides behind the trim, so every RF row passes.
     - The dac bench with INL and DNL within 0.5 LSB at every corner, and the DAC
       fault aimed at it.
     - Rows dac_inl and dac_dnl in signoff/lna.toml and dac_monotonic in
       signoff/lna_dac.toml, on the extracted DAC. The fault
       tests/faults/dac_unit_size.patch patches the schematic and the layout script
       alike (R4-1); the faults checks of both configurations catch it (dnl about 0.9
       LSB). Covered.
   * - DR-7
     - medium
     - The noise budget did not add up and missed M1's source resistance.
     - Budget redone; the split is set from a .noise contribution table.
     - The sp bench prints the contribution table at 2.4 GHz for the picked code. On
       the schematic at tt (code 4) Lg's loss gives 43% of the output noise, M1 42%,
       M2 9%, R_damp 2.6%, R_bias 1.9% and Ls 1.0%. The extraction splits M1 into its
       fingers, and there (code 8) Lg gives 45%, R_damp 2.2%, R_bias 2.0% and Ls
       0.9%. NF is 1.61 dB at tt (target 3.0 dB) and 1.97 dB at ss_hot (target 3.8
       dB). Covered.
   * - DR-8
     - medium
     - A two-tone run at -30 dBm could fit the cubic term in compression.
     - A compression sweep first, three two-tone levels 5 dB apart well below P1dB,
       the slope checked, tones at 2.40 and 2.41 GHz.
     - The model bench runs a compression staircase of the whole amplifier first
       (input P1dB -13.8 dBm at tt, at a fixed bias), then the schematic core's
       two-tone at 2.40 and 2.41 GHz at -23.8, -28.8 and -33.8 dBm per tone, and
       stops unless the IM3 slope is 3.0 plus or minus 0.3 (2.91 at tt, 2.88 to
       3.02 at the other corners). It prints p1db_dbm, im3_slope and the three
       levels. Row iip3 is met at tt: -2.3 dBm from the model, beside -3.5 dBm from
       the amplifier's own two-tone (slope 3.01). tests/test_linearity.py covers
       the measurement code. Covered.
   * - DR-9
     - low
     - A wake-up written with the default code lost the trim.
     - Separate CODE and CTRL registers; writing CTRL never changes CODE.
     - tests/test_ctrl.py toggles the enable ten times and checks CODE in Icarus. The
       tran bench powers down and wakes up once and measures the gain again: the two
       readings agree within 0.005 dB at every corner. Covered.
   * - DR-10
     - low
     - The 48th harmonic of the 50 MHz clock falls on 2.4 GHz.
     - The tran bench stops the clock once ready is high, before the tone.
     - The tran bench stops the clock 50 ns before the first tone and 20 ns before
       the second. At tt it reads 16.19 dB against 16.28 dB from sp, 0.09 dB apart
       (limit 0.3 dB). Covered by the tran run in CI; the comparison itself is read
       from the two figures, not gated.
   * - R2-1
     - high
     - The trim target is a stored constant that nothing compares with the real
       typical gain, so the corners can pass while typical parts ship saturated.
     - Typical S21 is defined as tt, code 8, 27 C and 1.8 V. The sp bench prints the
       stored target's error against its own code-8 reading at tt, and the project's
       row trim_target holds it within 0.1 dB.
     - Row trim_target, and the fault tests/faults/stale_trim_target.patch, which
       leaves the target 0.3 dB off. The target is now the extracted typical S21,
       16.28 dB. On the schematic the same row misses by 0.64 dB, because the
       estimated loads were lighter than the extraction (see R4-5). The layout fault
       tests/faults/core_drain_line.patch is caught by this row too. Covered.
   * - R3-1
     - medium
     - The trim barely trimmed: every lock corner read below typical at code 8, three
       of four saturated at code 15, ss kept 0.45 dB of error, and the reach budget
       missed by 0.45 dB.
     - Three recorded attempts (doc/failures.rst). M1 is 240 um (0.0125 mA/um, near
       weak inversion, where gm follows the current), Cex is 6 x 6 um so M1's own
       capacitance is most of Ctot, the input's real part sits a little under 50 ohm,
       and the output peaks near 2.1 GHz, below the carrier, where a MIM corner's
       pull on the tank and on Cs nearly cancel. Inductors retuned after
       extraction.
     - Met on the extracted blocks. Lock corners pick codes 8, 12, 12 and 7 with at
       most 0.05 dB of error (0.41 dB untrimmed). Code 15 at ss with cap high reads
       0.33 dB above the target and code 0 at ff with cap low 1.12 dB below it.
       Crossings: ss with cap low picks 11, ff with cap high 7 and ff hot at 1.71 V
       7, with at most 0.03 dB of error (0.37 dB untrimmed). No other figure fell
       below its budget: S21 at ss_hot is 15.69 dB (budget 11.5), NF 1.97 dB (3.8),
       S11 -14.7 dB (-10), K 2.57 at ff_cold (1.2), power 6.14 mW at tt (6.5).
   * - R3-2
     - medium
     - R_bias (10 kohm) gave 9.6% of the output noise at tt against 2% in the budget.
     - R_bias is 40 kohm (res_high_po 0.69 x 86 um). Cin went back to 3.2 pF so that
       the gate, which charges Cin through R_bias, still settles within the 1.28 us
       wake-up.
     - Met. R_bias gives 1.9% of the output noise at tt on the schematic and 2.0%
       extracted (1.6% at ss_hot). The tran bench prints gate_at_ready_mv, the gate's
       distance from its final value when ready rises: 0.22 mV at tt, 0.92 mV at
       ss_hot, 0.75 mV at ss_cold, 0.04 mV at ff_cold.
   * - R3-3
     - low
     - Back-to-back register writes gave we a fall and a rise at the same instant,
       and ngspice warned of non-increasing PWL points on every transient.
     - The wave builder merges changes that fall at the same time (the later wins)
       and refuses edges that overlap. The ngspice session treats the warning as an
       error, so any bench that builds such a wave fails.
     - tests/test_tran_waves.py (two writes in a row hold we high with strictly
       increasing points, changes in either order, overlapping edges refused) and
       tests/test_spice.py (a deck with a repeated PWL time fails to load). The tran
       logs of the sign-off hold no warning at the four corners. Covered.
   * - R3-4
     - low
     - Power-down read 51.7 uA at tt, but 50 uA of it was the bench's reference
       flowing through the pd switch, so the macro's own current was not shown.
     - The benches meter the reference sink's current, and the tran bench prints
       pd_own_current_ua, the supply current less the reference, 150 ns after
       power-down.
     - pd_own_current_ua is 0.60 uA at tt, 4.6 uA at ss_hot, 0.36 uA at ss_cold and
       0.26 uA at ff_cold (pd_current_ua with the reference is 52 to 56 uA). The
       datasheet's power-down section and table give both. Covered.
   * - R3-5
     - low
     - The DAC's PMOS reference diode needs 1.36 V at ss_cold, so the SoC's reference
       sink keeps only 0.35 V at 1.71 V.
     - State the reference pin's compliance in the datasheet's pin table.
     - make dac-compliance prints iref_v at code 15: the pin sits at 0.36 V at
       ss_cold and 1.71 V, 0.50 V at ss_hot, 0.54 V at tt and 0.56 V at ff_cold, so
       the SoC's sink must pull its 50 uA at 0.36 V. The datasheet's pin table
       states it; the diode was not widened. Covered.
   * - R3-6
     - note
     - The greatest abs(delta) was 0.993 at 0.1 GHz at every corner.
     - None; watched on the extracted blocks.
     - stability_delta on the extracted blocks: at most 0.9980 (ss_hot), at 0.1 GHz,
       where Cin and Cs block both ports. Still below 1; no change made.
   * - R4-1
     - high
     - A fault planted only in a drawn block's schematic is judged against the
       unpatched layout, so the dac rows stay clean and the faults check fails.
     - The DAC fault patches xschem/lna_dac.sch and layout/lna_dac.tcl alike, and its
       build remakes the netlists and the layout, so LVS still matches.
     - The faults check of signoff/lna.toml (spec:dac_dnl) and of
       signoff/lna_dac.toml (spec:dac_monotonic) with the DAC drawn. Covered.
   * - R4-2
     - high
     - Model parameters from device probes read nothing on the extracted core.
     - Every model parameter comes from block runs through the ports.
     - The model bench takes every parameter from port runs: the core's 6-port
       admittance and drain noise, the bias chain's gate voltage and admittance,
       the inductors' impedance, and gm3 from the core's two-tone read at its
       ports. It runs on the extracted core at every corner in CI; rows model_s21
       (0.09 to 0.13 dB) and iip3 are met. tests/test_model.py gives the
       extraction a known admittance matrix and checks that it returns the
       parameters. Covered.
   * - R4-3
     - high
     - The schematic mirror was 12.7% off its ratio at ss_hot and up to 15.8% at
       ss_cold with M1 at 0.55 V, against the 15% row.
     - M4, a cascode replica with its gate at vdd like M2's, holds M3's drain at
       M1's. M4 is twice M2 / 10 so it stays near saturation where nbias sits just
       above M1's drain (ff, cold).
     - Row mirror_ratio (signoff/lna_mirror.toml, worst of codes 0, 8 and 15 with kit
       devices of M1's and M2's size as the load). Schematic at code 15: 4.5% at
       ss_cold and 3.9% at ss_hot, with M1 at 0.54 V. Extracted, worst over codes:
       3.6% at tt, 6.7% at ss_hot, 6.6% at ss_cold and 6.2% at ff_cold, and at most
       8.9% at the crossings (ff hot at 1.71 V). DAC headroom at ss_cold and 1.71 V
       (make dac-compliance): at code 15 the DAC's output can rise to 1.33 V before
       its current drops 1%, 0.46 V above M3's diode voltage (0.87 V); the least
       margin is 0.41 V at ss_hot. Met.
   * - R4-4
     - medium
     - The model as listed left out Cin and the drain node's capacitance, and took
       passives from drawn sizes.
     - The model's equations include them, and every value comes from a block run at
       the corner.
     - Cin, the pads' and the drain node's capacitances are model parameters,
       and each passive value comes from a block run at the corner. Row
       model_s21 at the four corners: 0.12, 0.09, 0.10 and 0.13 dB (limit 0.5),
       ff_cold included. The planted fault tests/faults/dac_code_bits_crossed.patch
       moves it past the limit (0.74 dB at tt). Covered.
   * - R4-5
     - medium
     - With the layout keys set, every row of signoff/lna.toml runs on the extracted
       blocks, and a schematic run would lack the loads the drawn blocks no longer
       carry.
     - Each drawn block's estimated loads live in spice/loads/BLOCK.spice, which the
       benches include only while that block runs as schematic (read from the
       sign-off's cell headings); the wires between blocks stay in lna_analog.
     - tests/test_bench_views.py. The README's table gives each figure extracted and,
       beside it, from signoff sim --schematic. The estimates were light: the
       schematic reads 0.64 dB more S21 at tt and code 8 than the extraction.
       Covered.

Crossing runs
-------------

Every bench, the blocks' own included, ran once outside CI at the crossings the
specification's ranges allow beyond the sign-off's corners (``make
crossing-runs``, extracted blocks). Slow and cold is the sign-off's own corner
ss_cold. All rows hold, and no block needed mending.

.. list-table::
   :header-rows: 1

   * - figure
     - ff, 85 C, 1.71 V, cap low
     - ss, 27 C, 1.8 V, cap low
     - ff, 27 C, 1.8 V, cap high
   * - S21 after trim (dB)
     - 15.64
     - 16.27
     - 16.29
   * - NF (dB)
     - 1.96
     - 1.67
     - 1.52
   * - S11 (dB)
     - -14.9
     - -16.5
     - -14.1
   * - least K / greatest \|Δ\|
     - 3.06 / 0.9978
     - 3.96 / 0.9976
     - 2.66 / 0.9980
   * - code picked, trimmed / untrimmed error (dB)
     - 7, 0.03 / 0.15
     - 11, 0.01 / 0.37
     - 7, 0.01 / 0.13
   * - tone gain (dB), power (mW)
     - 15.55, 5.74
     - 16.18, 6.59
     - 16.17, 6.13
   * - macro's own power-down current (uA)
     - 1.41
     - 0.36
     - 2.16
   * - gate's distance from its final value at ready (mV)
     - 0.05
     - 0.03
     - 0.87
   * - DAC INL / DNL (LSB)
     - 0.0015 / 0.0005
     - 0.0004 / 0.0002
     - 0.0005 / 0.0003
   * - core alone, NF (dB)
     - 1.89
     - 1.74
     - 1.48
   * - mirror ratio error (%)
     - 8.9
     - 8.7
     - 7.5

Trim tables
-----------

S21 at 2.4 GHz at 27 C and 1.8 V for every code, in dB against the target
(16.28 dB), with the blocks extracted. The first three come from the sign-off's
sp runs (its ss_hot and ss_cold runs share the ss, cap high table, and ff_cold
gives ff, cap low), the last two from ``make crossing-runs``.

.. list-table::
   :header-rows: 1

   * - code
     - tt
     - ss, cap high
     - ff, cap low
     - ss, cap low
     - ff, cap high
   * - 0
     - -1.37
     - -1.87
     - -1.12
     - -1.86
     - -1.13
   * - 1
     - -1.14
     - -1.63
     - -0.90
     - -1.61
     - -0.92
   * - 2
     - -0.94
     - -1.41
     - -0.71
     - -1.39
     - -0.73
   * - 3
     - -0.75
     - -1.21
     - -0.54
     - -1.18
     - -0.56
   * - 4
     - -0.57
     - -1.02
     - -0.38
     - -0.99
     - -0.40
   * - 5
     - -0.41
     - -0.85
     - -0.23
     - -0.82
     - -0.25
   * - 6
     - -0.26
     - -0.69
     - -0.09
     - -0.66
     - -0.12
   * - 7
     - -0.13
     - -0.55
     - +0.03
     - -0.51
     - +0.01
   * - 8
     - -0.00
     - -0.41
     - +0.15
     - -0.37
     - +0.13
   * - 9
     - +0.12
     - -0.28
     - +0.26
     - -0.25
     - +0.24
   * - 10
     - +0.23
     - -0.16
     - +0.36
     - -0.13
     - +0.34
   * - 11
     - +0.33
     - -0.05
     - +0.45
     - -0.01
     - +0.43
   * - 12
     - +0.43
     - +0.05
     - +0.54
     - +0.09
     - +0.52
   * - 13
     - +0.52
     - +0.15
     - +0.62
     - +0.19
     - +0.60
   * - 14
     - +0.61
     - +0.24
     - +0.70
     - +0.28
     - +0.68
   * - 15
     - +0.69
     - +0.33
     - +0.77
     - +0.37
     - +0.76
