Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and saw only the specification and the plan, and the plan was fixed. Later
reviews read the first complete circuit (R3), the plan for layout, model and
logic (R4), the signed-off macro (R5), the plan for the output network, ESD
protection and the macro (R6), the revision that matched the output (R7) and
the plan for the repairs and the receive mixer (R8). The table keeps each
finding, the fix, and the test or run that covers it today. R6-1, R6-5, R5-9
and R8-2 to R8-5 belong to later parts of the plan.

Unless a row says otherwise, figures come from ``signoff run signoff/lna.toml``
with lna_core, lna_mirror, lna_dac, lna_pd and lna_esd extracted by Magic
(capacitance only). Rows of R7 that name the protection's 300 fF estimate on rfin
were measured before lna_esd replaced it. Schematic figures come from ``signoff sim signoff/lna.toml sp dac tran
--schematic``.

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
       ss reads 0.3 dB or more above the target, code 0 at ff 0.3 dB or more below it.
       Since R6-4 the budget holds at both passive corners of each process.
     - The sp bench prints the 16-code S21 table at 27 C and 1.8 V and the margins of
       codes 15 and 0 against the target (code15_margin_db, code0_margin_db) at every
       corner; make crossing-runs adds the crossed pairs. Since R7-2 the DAC has the
       specification's span and the reach is recorded, not budgeted: code 15 reads
       0.79 dB above the target at ss with res and cap high and 0.12 dB below it at ss
       with res and cap low, which saturates with 0.12 dB of error; code 0 reads 1.83
       dB below it at ff with res and cap low and 0.89 dB at ff with res and cap high
       (tables below). The lock corners pick codes 8, 8, 8 and 10 with at most 0.02 dB
       of error. Covered, in CI for the lock corners and by a recorded run for the
       crossings.
   * - DR-2
     - high
     - With the 50 ohm source at the corner's temperature, a true 4.5 dB reads 3.93
       dB at 85 C.
     - NF is referred to a 290 K source at every corner.
     - The sp bench's ports are noiseless and its NF takes the source at 290 K.
       tests/test_bench_noise.py runs a matched 3.01 dB pad through that same
       measurement and reads 3.49 dB at 85 C and 2.56 dB at -40 C; tests/test_rf.py
       checks the formula on a pad with a resistive source. The core's own bench
       (row core_nf) uses the same measurement. Covered.
   * - DR-3
     - high
     - With 7 to 15 pF of decoupling the 0.5 nH supply feed resonates near the
       carrier and takes 1 to 5 dB of S21.
     - 42 pF of MIM decoupling in the core, putting the resonance near 1.1 GHz. The K
       sweep has 10 MHz steps from 0.6 to 2.0 GHz.
     - make decoupling-check runs sp with 378 pF more across vdd (ten times the
       core's decoupling) at tt, ss_hot and ff_cold. Trimmed S21 moved by +0.01 dB at
       tt, -0.03 dB at ss_hot and -0.03 dB at ff_cold (codes 7, 7 and 8 instead of 8,
       8 and 10), NF by at most 0.03 dB, all within 0.2 dB; k_min stays at 5.68 or
       more.
       Covered by a recorded run, not by CI.
   * - DR-4
     - high
     - When every reading is below (or above) the target, a bisection returns an
       index outside 0 to 15.
     - The search returns 15 or 0, flagged saturated with the shortfall, and never
       reads outside 0 to 15.
     - tests/test_trim.py (curves wholly below and above, at most five readings). The
       sp bench prints code and saturated at every corner: codes 8, 8, 8 and 10 at the
       lock corners, none saturated. Covered.
   * - DR-5
     - medium
     - A garbled reading that is still a number (a dropped digit, a power-down
       reading) steers the search to a wrong code.
     - Readings must lie within typical -4 dB to +3 dB, and a higher code may not
       read more than 0.2 dB below a lower one.
     - tests/test_trim.py (dropped digit, decimal shift at the last pair, -25 dB,
       reversed pair, missing and non-numeric readings), also through the pipe of the
       command-line front end. Rows trim_reading_low and trim_reading_high hold every
       code's reading at 27 C and 1.8 V inside the window at every corner (R7-2).
       Covered.
   * - DR-6
     - medium
     - A DAC unit of the wrong size hides behind the trim, so every RF row passes.
     - The dac bench with INL and DNL within 0.5 LSB at every corner, and the DAC
       fault aimed at it.
     - Rows dac_inl and dac_dnl in signoff/lna.toml and dac_monotonic in
       signoff/lna_dac.toml, on the extracted DAC. The fault
       tests/faults/dac_unit_size.patch widens one unit of bit 2 in the schematic and
       the layout script alike (R4-1); both faults checks catch it (DNL 0.89 to 0.93
       LSB at the step of I_nom / 24). Covered.
   * - DR-7
     - medium
     - The noise budget did not add up and missed M1's source resistance.
     - Budget redone; the split is set from a .noise contribution table.
     - The sp bench prints the contribution table at 2.4 GHz for the picked code. On
       the schematic at tt (code 8) M1 gives 35.9% of the output noise, Lg's loss
       35.3%, M2 11.5%, M1's estimated gate resistance 6.3%, R_damp 4.2%, M1's
       estimated source path 3.1%, Ld 1.5%, R_bias 1.3% and Ls 0.9%. The extraction
       splits M1 and M2 into their fingers; there Lg gives 35.2%, the gate resistance
       6.3% and the source path 3.2%. NF is 2.09 dB at tt (target 3.0 dB) and 2.64 dB
       at ss_hot (target 3.8 dB). Covered.
   * - DR-8
     - medium
     - A two-tone run at -30 dBm could fit the cubic term in compression.
     - A compression sweep first, three two-tone levels 5 dB apart well below P1dB,
       the slope checked, tones at 2.40 and 2.41 GHz.
     - The model bench runs a compression staircase of the whole amplifier first
       (input P1dB -13.6 dBm at tt), then the schematic core's two-tone at -23.6,
       -28.6 and -33.6 dBm per tone, and stops unless the IM3 slope is 3.0 plus or
       minus 0.3 (2.91 at tt, 2.83 to 3.08 at the other corners). Row iip3 is met at
       tt: -2.9 dBm from the model, beside -3.1 dBm from the amplifier's own two-tone
       (slope 2.99). tests/test_linearity.py covers the measurement code. Covered.
   * - DR-9
     - low
     - A wake-up written with the default code lost the trim.
     - Separate CODE and CTRL registers; writing CTRL never changes CODE.
     - tests/test_ctrl.py toggles the enable ten times and checks CODE in Icarus. The
       tran bench powers down and wakes up once and measures the gain again: the two
       readings agree within 0.006 dB at every corner. Covered.
   * - DR-10
     - low
     - The 48th harmonic of the 50 MHz clock falls on 2.4 GHz.
     - The tran bench stops the clock once ready is high, before the tone.
     - The tran bench stops the clock 50 ns before the first tone and 20 ns before
       the second. At tt it reads 14.11 dB against 14.19 dB from sp, 0.08 dB apart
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
       leaves the target 0.3 dB off. The target is the extracted typical S21, 14.19 dB
       since lna_esd is in place.
       The schematic reads 0.01 dB from it (R7-3). Covered.
   * - R3-1
     - medium
     - The trim barely trimmed: every lock corner read below typical at code 8, three
       of four saturated at code 15, and the reach budget missed by 0.45 dB.
     - Three recorded attempts (Design failures, Trim reach, three attempts): M1 near
       weak inversion, M1's own capacitance most of Ctot, the input's real part a
       little under 50 ohm. Since R5-1 the output is matched in the band, and since
       R7-1 and R7-2 the input's real part is about 50 ohm and the DAC's step is
       I_nom / 24 again.
     - Met on the extracted blocks; see DR-1 and the trim tables.
   * - R3-2
     - medium
     - R_bias (10 kohm) gave 9.6% of the output noise at tt against 2% in the budget.
     - R_bias is 40 kohm (res_high_po 0.69 x 86 um); Cin is 3.2 pF so the gate still
       settles within the 1.28 us wake-up.
     - Met. R_bias gives 1.3% of the output noise at tt. The tran bench prints
       gate_at_ready_mv: 0.23 mV at tt, 0.97 mV at ss_hot, 0.80 mV at ss_cold and
       0.03 mV at ff_cold.
   * - R3-3
     - low
     - Back-to-back register writes gave we a fall and a rise at the same instant,
       and ngspice warned of non-increasing PWL points on every transient.
     - The wave builder merges changes that fall at the same time and refuses edges
       that overlap; the session treats the warning as an error.
     - tests/test_tran_bench.py (two writes in a row hold we high, changes in either
       order, overlapping edges refused) and tests/test_spice.py (a deck with a
       repeated PWL time fails to load). Covered.
   * - R3-4
     - low
     - Power-down read 51.7 uA at tt, but 50 uA of it was the bench's reference
       flowing through the pd switch.
     - The tran bench prints pd_own_current_ua, the supply current less the
       reference, 150 ns after power-down.
     - pd_own_current_ua is 5.1 uA at tt, 6.8 uA at ss_hot, 4.4 uA at ss_cold and
       5.8 uA at ff_cold. About 5 uA of it is the cascode bias divider, which stays on
       (R5-1 repair); the datasheet says so. Covered.
   * - R3-5
     - low
     - The DAC's PMOS reference diode needs 1.36 V at ss_cold, so the SoC's reference
       sink keeps only 0.35 V at 1.71 V.
     - State the reference pin's compliance in the datasheet's pin table.
     - make dac-compliance at code 15: iref sits at 0.36 V at ss_cold, 0.50 V at
       ss_hot, 0.54 V at tt and 0.56 V at ff_cold; the datasheet's pin table states it.
       Covered.
   * - R3-6
     - note
     - The greatest abs(delta) was 0.993 at 0.1 GHz at every corner.
     - None; watched on the extracted blocks.
     - stability_delta on the extracted blocks: at most 0.99791 (ss_hot), at 0.1 GHz,
       where Cin and Cs block both ports. Still below 1; no change made.
   * - R4-1
     - high
     - A fault planted only in a drawn block's schematic is judged against the
       unpatched layout.
     - A fault in a drawn block patches the schematic and the layout script alike,
       and its build remakes both.
     - The faults checks of signoff/lna.toml and signoff/lna_dac.toml. Covered.
   * - R4-2
     - high
     - Model parameters from device probes read nothing on the extracted core.
     - Every model parameter comes from block runs through the ports.
     - The model bench runs on the extracted blocks at every corner in CI; row
       model_s21 reads 0.04 to 0.05 dB. tests/test_model.py checks the parameter
       extraction on a known admittance matrix. Covered.
   * - R4-3
     - high
     - The schematic mirror was up to 15.8% off its ratio at ss_cold with M1 at
       0.55 V, against the 15% row.
     - A cascode replica M4 holds M3's drain near M1's. Since R5-1 (wider DAC step)
       M2's and M4's gates sit on a 0.85 vdd bias from the mirror, so M4 saturates at
       every code (Design failures, Mirror at code 0).
     - Row mirror_ratio (worst of codes 0, 8 and 15, kit M1 finger by finger as its
       load): extracted 4.8% at tt, 5.6% at ss_hot, 5.5% at ss_cold and 3.4% at
       ff_cold, at most 5.2% at the crossings; schematic 2.7 to 5.6%. DAC headroom at
       code 15 (make dac-compliance): the output can rise 0.49 V above M3's diode
       voltage at tt, 0.39 V at ss_hot, 0.44 V at ss_cold and 0.58 V at ff_cold before
       its current drops 1%. Met.
   * - R4-4
     - medium
     - The model as listed left out Cin and the drain node's capacitance.
     - The model's equations include them; every value comes from a block run.
     - Row model_s21 at the four corners: 0.04, 0.05, 0.05 and 0.05 dB (limit 0.5).
       The planted fault tests/faults/dac_code_bits_crossed.patch moves the same
       figure of the short model bench (row model_s21_sp) to 0.77 to 0.84 dB.
       Covered.
   * - R4-5
     - medium
     - With the layout keys set, every row runs on the extracted blocks, and a
       schematic run would lack their loads.
     - Each drawn block's estimated loads live in spice/loads/BLOCK.spice, included
       only while that block runs as schematic.
     - tests/test_bench_views.py. The core's estimate holds the values of its
       extraction, the cascode node's among them (R7-3), and the schematic reads
       within 0.02 dB of the extracted S21 after trim at every corner (README).
       Covered.
   * - R5-1
     - high
     - The output was matched below the band: S22 at 2.4 GHz -5.0 to -6.5 dB, S21
       peaking at 2.0 to 2.1 GHz and falling 0.5 to 0.6 dB across the band.
     - Output matched a little above the band (Ld 6.75 nH, R_damp 2.85 x 3.5 um,
       Cs 19 x 19 um, Cp 14 x 14 um) and the input's resonance moved above the band
       (Lg 8.25 nH), in three recorded attempts (Design failures, Output matched in
       the band, three attempts).
     - Rows s22_band_low, s22_band_high and s21_flatness at every corner, extracted,
       with Ld 6.55 nH since R7-1: S22 at most -11.8 dB at 2.400 GHz (ff_cold) and
       -13.3 dB at 2.4835 GHz, flatness at most 0.23 dB (ss_cold). Printed rows
       rejection_1g9 and rejection_4g8: S21 at 1.9 GHz is 2.6 to 4.1 dB and at 4.8 GHz
       16.8 to 19.0 dB below S21 at 2.44 GHz. Met.
   * - R5-2
     - high
     - M1's 2 um fingers contacted at one end gave about 3 ohm of gate resistance,
       which no figure saw.
     - M1 and M3 in fingers of 1 um; the rest, computed from the drawn fingers (poly
       48.2 ohm/sq, one 145 ohm poly contact a finger, straps and lead), sits as
       rgate_est, 1.7 ohm, on the gate net in lna_analog.
     - The noise table lists r.xdut.rgate_est: 6.3% of the output noise at tt. The
       model takes it into Lg's branch. Met.
   * - R5-3
     - high
     - M2's columns carried up to 0.41 mA per via1 cut against the kit's 0.29 mA.
     - Every via in M1's and M2's path sized for 5.0 mA (M1 carries about 4.4 mA at
       ss_hot and code 15).
     - The via table below. Met.
   * - R5-4
     - medium
     - M3 and M1 were drawn with different rows, dummies and end columns, a 2 to 5%
       ratio error that no netlist carries.
     - M1 is ten rows of a 26-finger kit device whose end fingers are dummies, and M3
       is one such row (R6-7).
     - Row mirror_ratio; the two layout scripts place the same device and dummies. Met.
   * - R5-5
     - medium
     - The core's only vss pin was 245 um from the source pin, and 0.1 nH of shared
       return is a third of Ls.
     - A vss pin beside the source pin, a vdd pin beside the drain pin, a vss pin
       between the gate and drain pins.
     - make ls-runs, beside the design's 0.4 nH since R7-1: with Ls 0.3 nH S11 at
       2.4 GHz reads -12.5 dB at tt and -13.1 dB at ss_hot, with 0.5 nH -17.9 and
       -19.0 dB (0.4 nH: -14.9 and -15.6 dB); trimmed S21 moves by at most 0.08 dB
       and NF by 0.07 dB. Since R7-4 the source-side vss pins drop straight to the vss
       plane. The pins are in the layout plot. Met.
   * - R5-6
     - high
     - The layout fault was aimed at trim_target, which a designer would clear by
       storing a new target.
     - Aimed at a budget row on the core's drain wiring (20 fF drawn, at most 30 fF),
       which the core bench reads from the extraction. The sign-off takes no fault on a
       [[goal]] and no row on lna_core.wiring_fF, and the slip barely moves the band
       rows once the output is matched above the band.
     - The faults check of signoff/lna_core.toml: the slip reads 59.2 fF. Covered.
   * - R5-7
     - high
     - The transient's tone gain and power had no known-answer test.
     - Known-answer tests; the tone's amplitude is now a least-squares fit on the
       simulator's own points (linear resampling read 0.10 dB low).
     - tests/test_tran_bench.py: a sine of known amplitude on uneven steps, the same at
       half amplitude (6.02 dB less), an offset and a harmonic, a known window mean, and
       missing, garbled, reversed and out-of-record inputs that must fail. Covered.
   * - R5-8
     - medium
     - The crossed-code-bits fault's comment said the trim still met its target, and
       the model bench typed its own DAC wiring.
     - The comment says trim_target fails at tt too. The model bench keeps its own
       wiring and says why: it joins the blocks as the design intends, so a wiring
       slip in lna_analog shows as a model-to-transistor difference.
     - The faults check (model_s21_sp 0.77 to 0.84 dB). Covered.
   * - R5-9
     - medium
     - The model was compared with the transistors at 2.4 GHz only.
     - Model across the band (a later part of the plan).
     - Not built yet; on signoff/pending as model_band.
   * - R5-10
     - low
     - Stale text in the failure notes, this table, the README and the datasheet.
     - Each corrected.
     - Reading of the corrected documents. Covered.
   * - R5-11
     - low
     - CI came to 30 min 6 s with light jobs beside it.
     - Benches added only where short; the transient keeps its 1 ns print step, which
       its power window needs (a 10 ns step saved nothing, since the clock's edges set
       the steps).
     - A clean clone's ``.ci/run`` with an empty HOME on 8 cores, nothing else
       running, took 1151 s (19 minutes), lna.toml's rows 568 s and its four faults
       444 s (949 s in an earlier run with the same figures). Met.
   * - R5-12
     - low
     - M1's substrate ties were one ring 7 to 10 um from the middle fingers.
     - A p-tap strip in every gap between M1's rows, tied at both ends since R7-6,
       and two 4 um tie straps to the vss plane.
     - The layout plot. Met.
   * - R6-1
     - high
     - The macro's NF row would read a powered-down amplifier from its operating point.
     - nodeset and a checked operating point in the macro's deck.
     - A later part of the plan (the macro drawn as one); on signoff/pending as lna_macro.
   * - R6-2
     - high
     - The kit's plain diodes pass an ESD diode of any size.
     - Primary diodes sized at 10 mA of HBM peak per um of perimeter (133 um for
       1.33 A; 486 um drawn), the ESD models' 1.11 ohm in series as resd_est in
       lna_analog, and a secondary pair on M1's gate (5 fF, taken out of Cex).
     - Rows hbm_gate_source and hbm_gate_drain (2 kV both polarities, vss and then
       vdd grounded): at most 3.11 V at ss_cold against 4.0 V. Row esd_pad_peak on
       lna_esd alone: 4.64 to 4.74 V against 5.0 V. Met.
   * - R6-3
     - high
     - The input alone tilts S21 down by 0.31 dB across the band, so a centred output
       misses flatness at ss.
     - The output is matched a little above the band and rises across it. Since R7-1
       the input's resonance is in the band and the output takes its tilt (Ld 6.55 nH).
     - Row s21_flatness: at most 0.23 dB extracted. Met.
   * - R6-4
     - medium
     - With the output matched, gain follows R_damp, and ss with res and cap low
       saturates at code 15.
     - Reach recorded at all four pairs. The step of I_nom / 12 that first bought it
       went back to I_nom / 24 (R7-2); where ss with res and cap low saturates, its
       error is printed beside trim_hold's 1.0 dB.
     - The trim tables below, from the sign-off and make crossing-runs: code 15 reads
       +0.79 and -0.12 dB at the ss pairs (0.12 dB of error, saturated), code 0 -1.83
       and -0.89 dB at the ff pairs. Recorded.
   * - R6-5
     - medium
     - Refitting gm3 to the amplifier's two-tone would make the IIP3 row hold by construction.
     - gm3 stays from the schematic core's two-tone.
     - A later part of the plan; on signoff/pending as model_band.
   * - R6-6
     - low
     - A swapped ESD trigger is no silent slip.
     - The ESD fault draws the trigger capacitor a hundred times too small.
     - Fault esd_trigger_cap_small: the runaway zap stops at 10 V on the rail, and
       hbm_gate_drain reads 4.4 to 5.5 V (5.1 V at tt) against 4.0 V. Caught.
   * - R6-7
     - low
     - M3 as one row of M1 in four rows of 30 fingers makes the ratio 4.
     - M1 is drawn in rows of M3's finger count (24), and M3 is one such row.
     - Row mirror_ratio; ten rows in layout/lna_core.tcl, one in layout/lna_mirror.tcl. Met.
   * - R7-1
     - high
     - The input's real part sat under 50 ohm (Ls 0.3 nH), so 300 fF more at rfin
       for the coming ESD diodes took S11 to -8.9 dB at tt and -7.7 dB at the fast,
       85 C, 1.71 V crossing with res and cap low.
     - lna_analog carried 300 fF on rfin (cesd_est) until lna_esd was drawn. Ls 0.4
       nH with M1's source path (R7-4) brings the real part to about 50 ohm, Lg 9.4 nH
       puts the resonance in the band and Ld 6.55 nH lets the output rise against the
       input's tilt, in two recorded attempts (Design failures, Input matched for the
       protection's load).
     - Rows s11_band_low, s11_band_centre and s11_band_high (at most -10 dB at 2.400,
       2.44 and 2.4835 GHz) at every corner, extracted: at worst -14.6 dB (ff_cold,
       2.400 GHz). make crossing-runs: at worst -13.3 dB (the fast, hot crossing,
       2.400 GHz). S22, flatness and every locked row still hold. With lna_esd in
       place (about 0.55 pF on rfin) the sign-off reads -14.4 dB at worst (ff_cold,
       2.400 GHz); the crossings were not rerun. Met.
   * - R7-2
     - high
     - The DAC's step of I_nom / 12 spanned 0.33 to 1.58 of I_nom, against the
       specification's "about 0.7 to 1.3", and no row needed it; codes 0 and 1 read
       outside the trim's window.
     - The step is I_nom / 24 again (units of two 6 um fingers, a base of 32), so
       I(code) = I_nom (2/3 + code / 24), redrawn in layout/lna_dac.tcl. The mirror's
       cascode divider stays: it costs 5 uA, holds M2 and M4 saturated at every code
       with 0.3 to 0.75 V across M1, and feeds M2's gate a filtered copy of vdd,
       while dropping it would mean redrawing the mirror and the core's cascode line
       for no row. The trim target was the extracted typical again, 14.05 dB (14.19 dB
       since lna_esd).
     - Rows dac_span_low and dac_span_high: codes 0 and 15 read 0.667 and 1.292 of
       code 8 at every corner and crossing. Rows trim_reading_low and
       trim_reading_high hold the 16-code table inside -4 to +3 dB of the target
       (-1.83 to +0.80 dB at the lock corners, -2.58 to +1.40 dB with the crossings).
       The reach at the four process and passive pairs is in the trim tables below:
       ss with res and cap low saturates at code 15 and leaves 0.12 dB against
       trim_hold's 1.0 dB. Met.
   * - R7-3
     - medium
     - The schematic's estimated loads left out the cascode node and 14 fF of the
       drain, and 0.25 dB of S21 between the views was unexplained.
     - lna_core brings cascode_source and cascode_gate out as pins, and the loads
       file holds their extracted values. The rest of the gap was the devices, not
       the junction: the schematic wrote the symbol's 0.29 / W diffusion squares and
       M2 as one instance, the extraction the kit's 0.14 / W finger by finger
       (Design failures, Views apart by 0.22 dB of S21). The schematic now writes
       them as the extraction does.
     - ``make core-views`` (core bench, both views, tt and ss_hot): S21 0.004 and
       0.012 dB apart, S11 0.07 and 0.08 dB, against 0.1 and 0.3 dB. Met, by a
       recorded run.
   * - R7-4
     - medium
     - The source-side vss pins reached the vss plane through the tap ring, about 3
       ohm and 25 pH under Ls, which a capacitance-only extraction cannot see.
     - Each of those vss pins drops to the plane on its own strap (metal4 over the
       source spine, and a metal3 to metal5 lane between Cin and Cex). Computed from
       the drawn shapes the two are 0.17 ohm and 18 pH in parallel at 2.4 GHz. With
       M1's own source path (contacts, straps and spine, 1.2 ohm) they stand under
       Ls in lna_analog as rsource_est, 1.4 ohm, and lsource_est, 27 pH.
     - The noise table lists r.xdut.rsource_est (3.2% of the output noise at tt).
       The core and model benches take the same lines from lna_analog. Met.
   * - R7-5
     - medium
     - pd_hold could not see MOFFN: without it nbias floated at about 97 mV and M1's
       off current still read 0.00066 uA. lna_pd.toml had no fault, and its corners
       were a hand copy of the lock's.
     - Row pd_nbias_low (nbias at most 1 mV in power-down), the planted fault
       tests/faults/pd_moffn_dropped.patch (MOFFN dropped from the schematic and the
       layout script), and tests/test_pd_corners.py holding lna_pd.toml's corners
       equal to signoff/lna.limits.toml's.
     - The faults check of signoff/lna_pd.toml: the clean block reads under
       0.0001 mV, the fault 30 to 247 mV. Covered.
   * - R7-6
     - low
     - The p-tap strips between M1's rows were tied at their left end only, some
       560 ohm end to end.
     - Each strip is also tied at its right end, past the gate straps, up to the vss
       strap; a metal1 strap has no room between the gate straps. The farthest
       point is now about 140 ohm from a tie.
     - The layout plot. Met.
   * - R7-7
     - low
     - Stale text in the core's schematic notes, the gate resistance comment, a
       failure note, the drain line fault and the noise comment in the SPICE
       session code.
     - Each corrected, and every figure this revision moves.
     - Reading of the corrected files. Covered.
   * - R8-1
     - high
     - At the specification's span the reference path's common error (1.5% at tt,
       3.4% at ss_cold) would take span_low against I_nom out of its window.
     - The dac bench divides codes 0 and 15 by its own code-8 current.
     - Rows dac_span_low and dac_span_high at every corner (above). Met.
   * - R8-2 to R8-5
     - high to medium
     - The receive mixer's noise definition, Lm's resistance in its bias, its
       two-tone record length and its LO row.
     - Fixed in the plan.
     - A later part of the plan; on signoff/pending as mixer.
   * - S-1
     - medium
     - Datasheet and README left vdd's feed open, said a stiffer supply raises K;
       0.5 nH with 0.2 ohm gives least K 0.65 to 0.78.
     - Both name the bench's 1 ohm feed.
     - sp, lock corners, 0.2 ohm, outside CI.

Vias in M1's and M2's current path
----------------------------------

Cuts from the GDS of the drawn core, current shared evenly between fingers at
5.0 mA. M1 and M2 carried about 4.4 mA at ss_hot and code 15 with the DAC's
former step of I_nom / 12 (1.58 I_nom), and carry less since its code 15 is
1.29 I_nom (R7-2), so the table keeps its margin. Limits are the kit's per-cut figures at 90 C (via1 0.29 mA, the others
from the kit's standard-cell technology LEF).

.. list-table::
   :header-rows: 1

   * - via
     - cuts
     - mA per cut
     - limit (mA)
   * - mcon, M1's columns
     - 2 a column
     - 0.021
     - 0.36
   * - via1, M1's source columns to the source strap
     - 1 a column, 130
     - 0.042
     - 0.29
   * - via1, M1's drain columns to the drain strap
     - 1 a column, 120
     - 0.042
     - 0.29
   * - via2, source strap to metal3 at each row end
     - 3 a row, 30
     - 0.167
     - 0.48
   * - via3, metal3 to the metal4 source pin
     - 32
     - 0.156
     - 0.48
   * - mcon, M2's columns
     - 5 a column
     - 0.100
     - 0.36
   * - via1, cascode_source bus to M2's source columns
     - 3 a column, 33
     - 0.167
     - 0.29
   * - via1, M2's drain columns to the drain strap
     - 3 a column, 30
     - 0.167
     - 0.29
   * - via2, M2's drain strap to metal3
     - 44
     - 0.114
     - 0.48
   * - via3, metal3 to the metal4 drain pin
     - 44
     - 0.114
     - 0.48

Crossing runs
-------------

Every bench, the blocks' own included, ran once outside CI at the crossings the
specification's ranges allow beyond the sign-off's corners (``make
crossing-runs``, extracted blocks, with the protection's 300 fF on rfin, in the
last revision; not rerun with lna_esd). Slow
and cold is the sign-off's own corner ss_cold. All rows hold, the S11 rows
across the band among them, and no block needed mending. At ss with res and cap
low the trim saturates at code 15 and leaves 0.12 dB against the 1.0 dB of
trim_hold.

.. list-table::
   :header-rows: 1

   * - figure
     - ff, 85 C, 1.71 V, res and cap low
     - ss, 27 C, 1.8 V, res and cap low
     - ff, 27 C, 1.8 V, res and cap high
   * - S21 after trim (dB)
     - 13.51
     - 13.93
     - 14.04
   * - NF (dB)
     - 2.43
     - 2.10
     - 2.05
   * - S11 at 2.400 / 2.44 / 2.4835 GHz (dB)
     - -13.3 / -14.9 / -16.2
     - -14.9 / -17.0 / -18.9
     - -14.7 / -15.3 / -14.9
   * - S22 at 2.400 / 2.4835 GHz (dB)
     - -11.5 / -14.8
     - -11.3 / -14.6
     - -14.4 / -14.4
   * - S21 flatness (dB)
     - 0.06
     - 0.05
     - 0.22
   * - least K / greatest \|Δ\|
     - 7.44 / 0.9977
     - 9.42 / 0.9975
     - 6.72 / 0.9979
   * - code picked, trimmed / untrimmed error (dB)
     - 10, 0.02 / 0.25
     - 15, saturated, 0.12 / 0.94
     - 4, 0.01 / 0.64
   * - tone gain (dB), power (mW)
     - 13.44, 5.77
     - 13.87, 6.92
     - 13.93, 4.92
   * - macro's own power-down current (uA)
     - 6.0
     - 5.8
     - 5.6
   * - gate's distance from its final value at ready (mV)
     - 0.05
     - 0.03
     - 0.90
   * - DAC INL / DNL (LSB)
     - 0.0017 / 0.0006
     - 0.0004 / 0.0002
     - 0.0007 / 0.0003
   * - DAC codes 0 and 15 over code 8
     - 0.667 / 1.291
     - 0.667 / 1.292
     - 0.667 / 1.292
   * - core alone, NF (dB)
     - 2.31
     - 2.08
     - 1.86
   * - mirror ratio error (%)
     - 5.2
     - 4.9
     - 4.3

Trim tables
-----------

S21 at 2.4 GHz at 27 C and 1.8 V for every code, in dB against the target,
with the blocks extracted. The first three come from the sign-off's sp runs of
this revision, with lna_esd in place and the target at 14.19 dB (its ss_hot and
ss_cold runs share the ss, res and cap high table, and ff_cold gives ff, res and
cap low). The last two come from ``make crossing-runs`` of the last revision,
before lna_esd, against its target of 14.05 dB; they were not rerun. The DAC's
step is I_nom / 24, so the whole span moves S21 by 2.5 dB at tt, 0.27 dB a code
at the bottom and 0.09 dB at the top. Every reading lies inside the trim's
window of -4 to +3 dB. Code 15 reads 0.80 dB above the target at ss with res and
cap high, and in the last revision 0.12 dB below it at ss with res and cap low,
which saturates; code 0 reads 1.89 dB below it at ff with res and cap low, and
in the last revision 0.89 dB at ff with res and cap high. The reach is recorded here, not budgeted.

.. list-table::
   :header-rows: 1

   * - code
     - tt
     - ss, res and cap high
     - ff, res and cap low
     - ss, res and cap low
     - ff, res and cap high
   * - 0
     - -1.64
     - -1.64
     - -1.89
     - -2.58
     - -0.89
   * - 1
     - -1.37
     - -1.37
     - -1.62
     - -2.31
     - -0.64
   * - 2
     - -1.12
     - -1.12
     - -1.37
     - -2.06
     - -0.41
   * - 3
     - -0.90
     - -0.90
     - -1.14
     - -1.83
     - -0.20
   * - 4
     - -0.69
     - -0.69
     - -0.93
     - -1.62
     - -0.01
   * - 5
     - -0.50
     - -0.50
     - -0.74
     - -1.43
     - +0.17
   * - 6
     - -0.32
     - -0.33
     - -0.56
     - -1.25
     - +0.34
   * - 7
     - -0.16
     - -0.16
     - -0.40
     - -1.09
     - +0.49
   * - 8
     - -0.00
     - -0.01
     - -0.24
     - -0.94
     - +0.63
   * - 9
     - 0.14
     - 0.13
     - -0.10
     - -0.80
     - +0.77
   * - 10
     - 0.27
     - 0.26
     - 0.03
     - -0.66
     - +0.89
   * - 11
     - 0.40
     - 0.38
     - 0.16
     - -0.54
     - +1.01
   * - 12
     - 0.51
     - 0.50
     - 0.28
     - -0.42
     - +1.12
   * - 13
     - 0.62
     - 0.60
     - 0.39
     - -0.32
     - +1.22
   * - 14
     - 0.72
     - 0.70
     - 0.49
     - -0.21
     - +1.31
   * - 15
     - 0.82
     - 0.80
     - 0.59
     - -0.12
     - +1.40
