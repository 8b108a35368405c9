# lagoon-gain

lagoon-gain is a 2.4 GHz low-noise amplifier hard macro for the receive path of a
radio SoC on SKY130. It is a single nfet_01v8 cascode with inductive source
degeneration and a MIM capacitor across the input device's gate and source, so
the input match and the device's current density can be chosen apart. The input
device is 240 um wide in fingers of 1 um at 3 mA, near weak inversion, where its
gm follows the bias current. A 4-bit current-steering DAC sets that current
through a cascoded replica mirror, which also makes the cascode bias. The tester
picks the code at 27 C and 1.8 V so that the gain lands on its typical value,
and a small register block holds the code and the enable. Dual diodes, a
secondary pair on the input device's gate and an RC-triggered rail clamp
protect rfin against a 2 kV HBM zap. The input is matched to 50 ohm in the band
with that protection on rfin, and the output a little above the band, so that
S21 stays flat across 2.400 to 2.4835 GHz.

```
                                                      vdd ── 42 pF decoupling
                                                       │
                                                  Ld ║ R_damp
                lna_core                               │
 rfin ── Cin ── Lg ──┬── M1 ──── M2 ───────────────────┴── Cs ──┬── rfout
  │                  │  gate │   (gate on cascode, 1 kohm, 1.6 pF) Cp
 lna_esd ────────────┤ (secondary diodes on the gate)           │
 (1.11 ohm,         Cex     src                                vss
  diodes, clamp)     └───────┤
                             Ls
                             │
                   source path, 1.4 ohm, 27 pH (estimate)
                             │
                            vss

 iref ── lna_dac ── nbias ── lna_mirror ── R_bias ──> gate
            ▲ code[3:0]         ▲      └── cascode (0.85 vdd) ──> M2's gate
            │                 lna_pd ◄── pd
         lna_ctrl ────────────────────────┘
            ▲ clk, rst_n, we, addr, wdata[3:0]        ──> ready
```

## Results

The core, the mirror, the DAC, the power-down switch and the ESD protection are
drawn in Magic. Every row of signoff/lna.toml runs on their extracted netlists
(capacitance only), with
the register block synthesised to kit cells at transistor level in the transient
and the kit's models. The sign-off tool no longer labels any row "on the
schematic". The code
drivers in the command benches (sp, tran, model) and lna_ctrl's cells are
simulated from the kit's SPICE netlists, as the tool notes, because the benches
include the kit's cell library for lna_ctrl; the dac deck takes the kit's
extracted buf_2. In the table below each cell gives the extracted figure from
`signoff run signoff/lna.toml` first and, in parentheses, the schematic figure
from `signoff sim signoff/lna.toml sp dac tran --schematic`, which puts each drawn
block's estimated loads back; a schematic figure not rerun for this revision is
left out. The core alone, mirror, lna_pd and lna_esd rows come from their own
configurations (signoff/lna_core.toml, lna_mirror.toml, lna_pd.toml and
lna_esd.toml). Rows marked "model" come from the Verilog-A model, built
from block runs at the same corner on the extracted blocks. RF figures are after
trim: the code is picked at 27 C and 1.8 V with the corner's process and held at
the corner's supply and temperature.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|---|
| S21 at 2.4 GHz (dB) | at least 10 | 14.19 (14.20) | 13.49 (13.49) | 15.07 (15.07) | 14.99 (15.01) | sp |
| NF at 2.4 GHz, 290 K source (dB) | at most 4.5 | 2.26 (2.26) | 2.86 (2.85) | 1.78 (1.78) | 1.63 (1.62) | sp |
| S11 at 2.400 GHz, with the protection (dB) | at most -8; -10 (project row) | -14.9 (-15.3) | -16.2 (-16.7) | -18.4 (-18.9) | -14.4 (-14.9) | sp |
| S11 at 2.44 GHz, with the protection (dB) | at most -10 | -17.9 (-18.3) | -19.7 (-20.1) | -22.9 (-23.2) | -17.3 (-17.9) | sp |
| S11 at 2.4835 GHz, with the protection (dB) | at most -10 | -21.9 (-22.0) | -23.8 (-23.2) | -26.1 (-24.4) | -21.5 (-22.0) | sp |
| S22 at 2.400 GHz (dB) | at most -10 | -14.0 (-13.9) | -12.7 (-12.7) | -13.4 (-13.3) | -12.0 (-11.8) | sp |
| S22 at 2.4835 GHz (dB) | at most -10 | -16.8 (-16.7) | -12.7 (-12.7) | -13.4 (-13.4) | -15.8 (-15.6) | sp |
| S21 flatness, 2.400 to 2.4835 GHz (dB) | at most 0.3 | 0.05 (0.05) | 0.15 (0.16) | 0.19 (0.20) | 0.07 (0.06) | sp |
| S21 at 1.9 GHz less S21 at 2.44 GHz (dB) | printed | -4.1 (-4.1) | -3.4 (-3.4) | -3.1 (-3.1) | -4.6 (-4.7) | sp |
| S21 at 4.8 GHz less S21 at 2.44 GHz (dB) | printed | -19.7 (-19.7) | -20.9 (-20.9) | -20.4 (-20.5) | -18.2 (-18.2) | sp |
| least Rollett K, 0.1 to 10 GHz, vdd fed through 0.5 nH and 1 ohm | above 1 | 1.65 (1.63) | 1.84 (1.82) | 1.69 (1.66) | 1.47 (1.44) | sp |
| greatest \|Δ\|, 0.1 to 10 GHz | below 1 | 0.998 (0.998) | 0.998 (0.998) | 0.998 (0.998) | 0.998 (0.998) | sp |
| \|S21 - typical\| after trim, 27 C, 1.8 V (dB) | at most 1.0 | 0.00 (0.01) | 0.01 (0.01) | 0.01 (0.01) | 0.03 (0.05) | sp |
| \|S21 - typical\| at reset code 8, untrimmed (dB) | printed | 0.00 (0.01) | 0.01 (0.01) | 0.01 (0.01) | 0.24 (0.22) | sp |
| trim code picked |  | 8 (8) | 8 (8) | 8 (8) | 10 (10) | sp |
| lowest reading of the 16-code table at 27 C, 1.8 V, less the target (dB) | at least -4 | -1.64 (-1.64) | -1.64 (-1.65) | -1.64 (-1.65) | -1.89 (-1.87) | sp |
| highest reading of the same table less the target (dB) | at most 3 | 0.82 (0.83) | 0.80 (0.80) | 0.80 (0.80) | 0.59 (0.61) | sp |
| tone gain after power-up, writes and wake-up (dB) | at least 10 | 14.11 (14.12) | 13.38 (13.38) | 14.96 (14.96) | 14.92 (14.95) | tran |
| supply power (mW) | at most 12 at tt | 5.65 (5.66) | 5.29 (5.28) | 5.14 (5.14) | 6.42 (6.46) | tran |
| macro's own power-down current (uA) | printed | 5.3 (5.3) | 7.2 (7.2) | 4.7 (4.6) | 6.0 (5.9) | tran |
| DAC INL (LSB) | at most 0.5 | 0.0005 (0.0004) | 0.0013 (0.0012) | 0.0004 (0.0003) | 0.0004 (0.0003) | dac |
| DAC DNL (LSB) | at most 0.5 | 0.0002 (0.0001) | 0.0005 (0.0003) | 0.0002 (0.0001) | 0.0002 (0.0001) | dac |
| DAC code 0 over code 8 | 0.65 to 0.75 | 0.667 (0.667) | 0.667 (0.667) | 0.667 (0.667) | 0.667 (0.666) | dac |
| DAC code 15 over code 8 | 1.25 to 1.35 | 1.292 (1.292) | 1.291 (1.291) | 1.292 (1.291) | 1.292 (1.292) | dac |
| core alone: NF at 2.4 GHz (dB) | at most 4.5 | 1.96 (1.96) | 2.50 (2.50) | 1.54 (1.54) | 1.43 (1.42) | core |
| core alone: wiring on the drain (fF) | at most 30 | 20.3 (19.5) | 20.3 (19.5) | 20.3 (19.5) | 20.3 (19.5) | core |
| mirror ratio error, codes 0, 8, 15 (%) | at most 15 | 4.8 (4.6) | 5.6 (5.6) | 5.5 (5.6) | 3.4 (2.7) | mirror |
| M1's current in power-down (uA) | at most 1 | 0.0003 (0.0003) | 0.0005 (0.0005) | 0.0002 (0.0002) | 0.0003 (0.0003) | pd |
| nbias in power-down (mV) | at most 1 | 2.6e-05 (2.7e-05) | 3.6e-05 (3.7e-05) | 1.1e-05 (1.2e-05) | 3.2e-05 (3.5e-05) | pd |
| M1's largest \|Vgs\| in 2 kV HBM zaps (V) | at most 4.0 (project row) | 2.96 | 3.03 | 3.11 | 2.76
| M1's largest \|Vgd\| in 2 kV HBM zaps (V) | at most 4.0 (project row) | 2.96 | 3.03 | 3.11 | 2.76
| lna_esd alone: rfin's peak at 1.33 A (V) | at most 5.0 (project row) | 4.64 (4.69) | 4.74 (4.79) | 4.74 (4.79) | 4.40 (4.46)
| \|model S21 - transistor S21\| (dB) | at most 0.5 | 0.04 | 0.05 | 0.05 | 0.05 | model |
| \|model S21 - transistor S21\|, short model bench (dB) | at most 0.5 (project row) | 0.04 | 0.05 | 0.05 | 0.05
| IIP3, model (dBm) | at least -12 at tt | -2.8 | -4.9 | -5.2 | -3.0 | model |
| IIP3, the amplifier's own two-tone (dBm) | printed | -3.2 |  |  |  | model |
| NF, model (dB) | printed | 2.28 | 2.95 | 1.84 | 1.60 | model |
| logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | | logic |
| flow: violations, worst setup / hold slack (ns) | 0, at least 0 | 0, 5.40 / 0.19 | | | | flow |

The trim target, 14.19 dB, is the extracted typical S21 (tt, code 8, 27 C,
1.8 V) of this revision, with the protection in place. Over 30 fixed-seed
mismatch samples on the mirror and the DAC at tt, the trimmed error stays at
0.070 dB or less (row trim_mismatch), while the reset code alone would leave up
to 0.35 dB (row trim_untrimmed_mismatch). NF is 2.26 dB at tt against the 3.5 dB
stretch row, and the model's IIP3, -2.8 dBm, meets the -10 dBm stretch row; the
model reads 0.4 dB more IIP3 than the amplifier's own two-tone at tt, which runs
with lna_esd as its small-signal capacitances.

Every RF row runs with lna_esd on rfin and its secondary diodes on M1's gate.
The extraction puts about 0.55 pF on rfin, its junctions and the drawn wiring
about equally, where the input was matched for 0.3 pF; S11 stays at most
-14.4 dB across 2.400 to 2.4835 GHz at every corner, and NF at tt is 2.26 dB
against 2.09 dB for the signed-off macro of the last revision (1.97 dB with no
protection at all, a design run). Three estimates stand in lna_analog for what
the capacitance-only extraction and the kit's plain diode models cannot see: M1's
gate resistance (1.7 ohm) and M1's source path to the vss plane under Ls (1.4 ohm
and 27 pH), computed from the drawn shapes, and the primary diodes' 1.11 ohm at
amperes, the kit's ESD diode models' value. The noise table lists all three.

The protection is rated for a 2 kV HBM zap of both polarities on rfin, with vss
and with vdd grounded, on the kit's models, the macro unpowered and its register
block left out: M1's gate-source and gate-drain
voltages peak at 3.11 V (ss_cold) against the project's 4.0 V margin over the
thin oxide's 1.8 V rating (no breakdown figure of the kit's oxide is on this
machine, and no model here covers snapback). The clamp holds vdd at 2.29 V at
most, and lna_esd alone keeps rfin at 4.74 V with 1.33 A into it. lna_esd's own
supply current is 6.4 nA at tt (29.9 nA at ss_hot), part of the macro's
power-down current, and the clamp's gate peaks at 0.30 V at most during the
10 us supply ramp, so it stays off. lna_esd adds 544 fF at rfin and 9.2 fF at
the gate at tt.

The DAC's step is I_nom / 24, so codes 0 and 15 give 0.67 and 1.29 times the
nominal current, the specification's span, and every code's reading at 27 C and
1.8 V stays within -1.89 and +0.82 dB of the target at the lock corners. At
27 C and 1.8 V code 15 reads 0.80 dB above the target at ss with res and cap
high, and code 0 reads 1.89 dB below it at ff with res and cap low. The
crossings (``make crossing-runs``) were not rerun with the protection; in the
last revision's runs ss with res and cap low saturated at code 15 with 0.12 dB of
error against the 1.0 dB that trim_hold allows, and S11 read -13.3 dB at worst.
The macro's own power-down current includes the 5 uA of
the cascode bias divider, which stays on. The logic runs in Icarus (RTL, and
the reset test on the synthesised netlist too), and the flow row comes from the
kit's stock OpenROAD flow at its slow and fast corners with a 5% derate. Each
drawn block passes DRC and LVS in its own configuration.

| block | size (um) | area (um2) | from |
|---|---|---|---|
| lna_core | 197.2 x 168.6 | 33,233 | layout; the 42 pF supply decoupling takes about 24,000 |
| lna_mirror | 91.7 x 27.4 | 2,517 | layout |
| lna_dac | 209.7 x 24.7 | 5,188 | layout |
| lna_pd | 3.9 x 7.6 | 30 | layout |
| lna_esd | 100.8 x 79.2 | 8,028 | layout; the trigger's 5.4 pF takes about 2,700 |
| lna_ctrl | 50 x 50 | 2,500 | routed by the stock OpenROAD flow (65 cells, core 1,506) |
| macro | | about 59,000 | estimate: the blocks (51,496) and 15% for the wiring between them |

![S-parameters](doc/plots/sparameters.png)

![Noise figure](doc/plots/noise_figure.png)

![Rollett K](doc/plots/stability.png)

![Trim table](doc/plots/trim_table.png)

![Two-tone linearity](doc/plots/linearity.png)

![lna_core layout](doc/plots/lna_core_layout.png)

![lna_mirror layout](doc/plots/lna_mirror_layout.png)

![lna_dac layout](doc/plots/lna_dac_layout.png)

![lna_pd layout](doc/plots/lna_pd_layout.png)

![lna_esd layout](doc/plots/lna_esd_layout.png)

The plots are drawn by `make plots` (scripts/plot_results.py and
scripts/plot_layout.py) from the sp and model runs of the last sign-off, the
model sweep (`make model-sweep`) and the GDS files in build/layout. `make
touchstone` writes an S2P file per corner into build/touchstone.

## Getting started

The main job builds the netlists, the layouts and the logic from source and runs
the sign-off:

    make signoff

The test command builds from source, runs pytest, runs `signoff run` on every
configuration in signoff/ (lna.toml and one for each drawn block), whole, and
prints the pending list:

    make check

The project needs the sign-off tool `signoff` on the PATH. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. All five configurations end in
`SIGNOFF PASS`. signoff/pending lists only the parts not built yet (the ESD
protection of rfin, the macro drawn as one, the model's comparison across the
band and the receive mixer), each with its reason. The project also needs ngspice 45
with libngspice, xschem, Magic, netgen and KLayout (which the sign-off runs for
DRC and LVS), Yosys with read_slang, Icarus Verilog, OpenVAF, OpenROAD with
OpenROAD-flow-scripts in $FLOW_HOME, the SKY130 kit (sky130A) under $PDK_ROOT
and Python 3.11 or newer. The Makefile makes a virtual
environment in .venv and installs the lagoon_gain package there; `.ci/run`
checks the tools, installs what is missing and runs `make check`. On a fresh clone with an empty HOME on 8 cores, `.ci/run` took 22 minutes (1312 s), of which `signoff run signoff/lna.toml` took about 21 (its rows 1108 s, bound by the tran bench's four corners, and its five planted faults 136 s); the other five configurations run beside it on one core. An earlier clean-clone run of this revision's circuits took 1622 s with the same figures.

One bench at one corner, while working:

    make bench BENCH=sp CORNER=tt

Longer runs whose results are recorded in doc/design_review.rst:
`make decoupling-check` (sp with ten times the vdd decoupling),
`make crossing-runs` (every bench, the blocks' own included, at the crossed
corners), `make ls-runs` (sp with Ls at 0.3 and 0.5 nH), `make
dac-compliance` (the DAC's output compliance and the reference pin's voltage),
`make clamp-ramp` (the tran bench with a 100 ns supply ramp, which fires the
clamp) and `make core-views` (the core bench on the schematic and the extraction at tt
and ss_hot, S11 within 0.3 dB and S21 within 0.1 dB).

## Trim in production

The tester measures |S21| at 2.4 GHz for the codes the procedure asks for and
feeds the readings back through a pipe:

    $ lagoon-trim
    read 8
    14.18
    read 12
    14.69
    read 10
    14.45
    read 9
    14.32
    code = 8
    gain_db = 14.1800
    saturated = 0
    shortfall_db = 0.0000

The readings above are the extracted trim table of a slow part (ss, res and cap
high) from the sign-off's ss_hot run.

The procedure reads at most five codes. It stops with an error and no code on a
missing or garbled reading, a reading outside typical -4 dB to +3 dB, or a higher
code reading more than 0.2 dB below a lower one. doc/datasheet.rst has the
details.

## Repository

| folder | contents |
|---|---|
| xschem/ | lna_core, lna_mirror, lna_dac, lna_pd and lna_esd schematics and symbols |
| layout/ | Magic scripts of lna_core, lna_mirror, lna_dac, lna_pd and lna_esd, and the drawing words they share (draw.tcl) |
| spice/ | ind_q15 (lumped inductor, Q 15), lna_analog, lna_top, and each drawn block's estimated loads in spice/loads |
| rtl/ | lna_ctrl register block |
| tb/ | lna_ctrl testbench, reset test and the real-valued model of the analog part |
| flow/ | lna_ctrl through the stock OpenROAD flow, and its timing report |
| model/ | Verilog-A model of the amplifier |
| lagoon_gain/ | trim procedure, RF measurements, netlist reading, ngspice session |
| benches/ | sp, tran, core, model, hbm, logic and flow (command benches; hbm runs its deck hbm.sp), dac, mirror, pd, esd and dac_compliance (decks), crossing corners |
| signoff/ | sign-off configurations, locked limits, pending list |
| scripts/ | synthesis, netlist conversion, plots, the views' comparison |
| tests/ | pytest cases, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, design review, design failures, plots |
