# lagoon-gain

lagoon-gain is a 2.4 GHz low-noise amplifier hard macro for the receive path of a
radio SoC on SKY130. It is a single nfet_01v8 cascode with inductive source
degeneration and a MIM capacitor across the input device's gate and source, so
the input match and the device's current density can be chosen apart. The input
device is 240 um wide in fingers of 1 um at 3 mA, near weak inversion, where its
gm follows the bias current. A 4-bit current-steering DAC sets that current
through a cascoded replica mirror, which also makes the cascode bias. The tester
picks the code at 27 C and 1.8 V so that the gain lands on its typical value,
and a small register block holds the code and the enable. The input is matched
to 50 ohm in the band with 300 fF on rfin, the estimated load of the ESD
protection that comes next, and the output a little above the band, so that S21
stays flat across 2.400 to 2.4835 GHz.

```
                                                      vdd ── 42 pF decoupling
                                                       │
                                                  Ld ║ R_damp
                lna_core                               │
 rfin ── Cin ── Lg ──┬── M1 ──── M2 ───────────────────┴── Cs ──┬── rfout
  │                  │  gate │   (gate on cascode, 1 kohm, 1.6 pF) Cp
 300 fF             Cex     src                                 │
 (protection,        └───────┤                                 vss
  estimate)                  Ls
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

The core, the mirror, the DAC and the power-down switch are drawn in Magic. Every
row of signoff/lna.toml runs on their extracted netlists (capacitance only), with
the register block synthesised to kit cells at transistor level in the transient
and the kit's models. The sign-off tool no longer labels any row "on the
schematic". The code
drivers in the command benches (sp, tran, model) and lna_ctrl's cells are
simulated from the kit's SPICE netlists, as the tool notes, because the benches
include the kit's cell library for lna_ctrl; the dac deck takes the kit's
extracted buf_2. In the table below each cell gives the extracted figure from
`signoff run signoff/lna.toml` first and, in parentheses, the schematic figure
from `signoff sim signoff/lna.toml sp dac tran --schematic`, which puts each drawn
block's estimated loads back. The core alone, mirror and lna_pd rows come from
their own configurations (signoff/lna_core.toml, lna_mirror.toml and lna_pd.toml)
in the same two ways. Rows marked "model" come from the Verilog-A model, built
from block runs at the same corner on the extracted blocks. RF figures are after
trim: the code is picked at 27 C and 1.8 V with the corner's process and held at
the corner's supply and temperature.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|---|
| S21 at 2.4 GHz (dB) | at least 10 | 15.02 (15.05) | 14.23 (14.39) | 15.96 (16.02) | 15.94 (15.91) | sp |
| NF at 2.4 GHz, 290 K source (dB) | at most 4.5 | 1.90 (1.89) | 2.44 (2.41) | 1.47 (1.45) | 1.34 (1.33) | sp |
| S11 at 2.4 GHz (dB) | at most -8 | -10.2 (-8.5) | -10.5 (-8.9) | -11.3 (-9.7) | -10.3 (-8.6) | sp |
| S22 at 2.400 GHz (dB) | at most -10 | -16.5 (-14.8) | -13.8 (-13.3) | -14.8 (-14.1) | -13.5 (-12.3) | sp |
| S22 at 2.4835 GHz (dB) | at most -10 | -19.3 (-17.6) | -13.2 (-13.0) | -14.1 (-13.9) | -17.7 (-15.9) | sp |
| S21 flatness, 2.400 to 2.4835 GHz (dB) | at most 0.3 | 0.09 (0.03) | 0.20 (0.10) | 0.23 (0.14) | 0.02 (0.11) | sp |
| S21 at 1.9 GHz less S21 at 2.44 GHz (dB) | printed | -3.4 (-4.0) | -2.6 (-3.3) | -2.4 (-3.0) | -3.9 (-4.5) | sp |
| S21 at 4.8 GHz less S21 at 2.44 GHz (dB) | printed | -16.7 (-16.5) | -17.6 (-17.4) | -17.4 (-17.2) | -15.6 (-15.3) | sp |
| least Rollett K, 0.1 to 10 GHz | above 1 | 6.61 (7.12) | 8.13 (8.68) | 7.22 (7.89) | 5.35 (5.81) | sp |
| greatest \|Δ\|, 0.1 to 10 GHz | below 1 | 0.998 (0.998) | 0.998 (0.998) | 0.998 (0.998) | 0.998 (0.998) | sp |
| \|S21 - typical\| after trim, 27 C, 1.8 V (dB) | at most 1.0 | 0.00 (0.03) | 0.05 (0.07) | 0.05 (0.07) | 0.09 (0.07) | sp |
| \|S21 - typical\| at reset code 8, untrimmed (dB) | printed | 0.00 (0.37) | 0.05 (0.40) | 0.05 (0.40) | 0.21 (0.07) | sp |
| trim code picked | | 8 (7) | 8 (7) | 8 (7) | 9 (8) | sp |
| tone gain after power-up, writes and wake-up (dB) | at least 10 | 14.95 (14.98) | 14.12 (14.28) | 15.85 (15.92) | 15.88 (15.85) | tran |
| supply power (mW) | at most 12 at tt | 6.08 (5.66) | 5.66 (5.27) | 5.56 (5.18) | 6.96 (6.51) | tran |
| macro's own power-down current (uA) | printed | 5.1 (5.0) | 6.9 (6.4) | 4.4 (4.3) | 5.8 (5.8) | tran |
| DAC INL / DNL (LSB) | at most 0.5 | 0.0009 / 0.0003 (0.0009 / 0.0002) | 0.0023 / 0.0007 (0.0022 / 0.0006) | 0.0007 / 0.0002 (0.0006 / 0.0002) | 0.0007 / 0.0002 (0.0007 / 0.0002) | dac |
| core alone: NF at 2.4 GHz (dB) | at most 4.5 | 1.89 (1.85) | 2.44 (2.36) | 1.45 (1.42) | 1.35 (1.33) | core |
| core alone: wiring on the drain (fF) | at most 30 | 20.1 (6, estimate) | 20.1 | 20.1 | 20.1 | core |
| mirror ratio error, codes 0, 8, 15 (%) | at most 15 | 7.5 (5.6) | 8.2 (6.8) | 8.3 (6.5) | 6.5 (4.5) | mirror |
| M1's current in power-down (uA) | at most 1 | 0.0003 (0.0003) | 0.0005 (0.0005) | 0.0002 (0.0002) | 0.0003 (0.0003) | pd |
| \|model S21 - transistor S21\| (dB) | at most 0.5 | 0.18 | 0.15 | 0.16 | 0.26 | model |
| IIP3, model (dBm) | at least -12 at tt | -2.9 | -5.7 | -5.5 | -2.7 | model |
| IIP3, the amplifier's own two-tone (dBm) | printed | -3.7 | | | | model |
| NF, model (dB) | printed | 1.97 | 2.61 | 1.56 | 1.34 | model |
| logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | | logic |
| flow: violations, worst setup / hold slack (ns) | 0, at least 0 | 0, 5.40 / 0.19 | | | | flow |

The trim target, 15.02 dB, is the extracted typical S21 (tt, code 8, 27 C,
1.8 V). The schematic reads 0.37 dB more there, because the estimated loads leave
out the gate's 12 fF to M1's drain, so on the schematic the trim picks lower codes
and the row trim_target misses (0.37 dB against 0.1 dB). That is the expected
schematic figure, not a failure of the extracted design. Over 30 fixed-seed
mismatch samples on the mirror and the DAC at tt, the trimmed error stays at
0.16 dB or less (row trim_mismatch), while the reset code alone would leave up to
0.37 dB (row trim_untrimmed_mismatch). NF is 1.90 dB at tt against the 3.5 dB
stretch row, and the model's IIP3, -2.9 dBm, meets the -10 dBm stretch row; the
model reads 0.8 dB more IIP3 than the amplifier's own two-tone at tt. The trim's
reach holds at all four pairs of process and passive corner: at 27 C and 1.8 V
code 15 reads 1.36 dB above the target at ss with res and cap high and 0.55 dB at
ss with res and cap low, and code 0 reads 5.85 and 4.82 dB below it at ff with
res and cap low and high. The DAC's step is I_nom / 12, so its span is 0.33 to
1.58 times the nominal current, wider than the specification's "about 0.7 to
1.3", because the res and cap low corner costs 1 dB of gain at ss once the output
is matched (doc/failures.rst). The macro's own power-down current includes the
5 uA of the cascode bias divider, which stays on. The logic runs in Icarus (RTL,
and the reset test on the synthesised netlist too), and the flow row comes from
the kit's stock OpenROAD flow at its slow and fast corners with a 5% derate. Each
drawn block passes DRC and LVS in its own configuration.

| block | size (um) | area (um2) | from |
|---|---|---|---|
| lna_core | 197.2 x 168.6 | 33,233 | layout; the 42 pF supply decoupling takes about 24,000 |
| lna_mirror | 91.7 x 27.4 | 2,517 | layout |
| lna_dac | 239.9 x 28.7 | 6,896 | layout |
| lna_pd | 3.9 x 7.6 | 30 | layout |
| lna_ctrl | 50 x 50 | 2,500 | routed by the stock OpenROAD flow (65 cells, core 1,506) |
| macro | | about 52,000 | estimate: the blocks (45,176) and 15% for the wiring between them |

![S-parameters](doc/plots/sparameters.png)

![Noise figure](doc/plots/noise_figure.png)

![Rollett K](doc/plots/stability.png)

![Trim table](doc/plots/trim_table.png)

![Two-tone linearity](doc/plots/linearity.png)

![lna_core layout](doc/plots/lna_core_layout.png)

![lna_mirror layout](doc/plots/lna_mirror_layout.png)

![lna_dac layout](doc/plots/lna_dac_layout.png)

![lna_pd layout](doc/plots/lna_pd_layout.png)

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
protection of rfin, the macro drawn as one, and the model's comparison across the
band), each with its reason. The project also needs ngspice 45
with libngspice, xschem, Magic, netgen and KLayout (which the sign-off runs for
DRC and LVS), Yosys with read_slang, Icarus Verilog, OpenVAF, OpenROAD with
OpenROAD-flow-scripts in $FLOW_HOME, the SKY130 kit (sky130A) under $PDK_ROOT
and Python 3.11 or newer. The Makefile makes a virtual
environment in .venv and installs the lagoon_gain package there; `.ci/run`
checks the tools, installs what is missing and runs `make check`. On a fresh clone with an empty HOME on 8 cores, `.ci/run` took 20 minutes (1209 s), of which `signoff run signoff/lna.toml` took about 18 (its rows 11, its four planted faults 7); the other four configurations take under a minute together.

One bench at one corner, while working:

    make bench BENCH=sp CORNER=tt

Longer runs whose results are recorded in doc/design_review.rst:
`make decoupling-check` (sp with ten times the vdd decoupling),
`make crossing-runs` (every bench, the blocks' own included, at the crossed
corners), `make ls-runs` (sp with Ls at 0.2 and 0.4 nH) and `make
dac-compliance` (the DAC's output compliance and the reference pin's voltage).

## Trim in production

The tester measures |S21| at 2.4 GHz for the codes the procedure asks for and
feeds the readings back through a pipe:

    $ lagoon-trim
    read 8
    14.97
    read 12
    15.94
    read 10
    15.52
    read 9
    15.27
    code = 8
    gain_db = 14.9700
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
| xschem/ | lna_core, lna_mirror, lna_dac and lna_pd schematics and symbols |
| layout/ | Magic scripts of lna_core, lna_mirror, lna_dac and lna_pd, and the drawing words they share (draw.tcl) |
| spice/ | ind_q15 (lumped inductor, Q 15), lna_analog, lna_top, and each drawn block's estimated loads in spice/loads |
| rtl/ | lna_ctrl register block |
| tb/ | lna_ctrl testbench, reset test and the real-valued model of the analog part |
| flow/ | lna_ctrl through the stock OpenROAD flow, and its timing report |
| model/ | Verilog-A model of the amplifier |
| lagoon_gain/ | trim procedure, RF measurements, netlist reading, ngspice session |
| benches/ | sp, tran, core, model, logic and flow (command benches), dac, mirror, pd and dac_compliance (decks), crossing corners |
| signoff/ | sign-off configurations, locked limits, pending list |
| scripts/ | synthesis, netlist conversion, plots |
| tests/ | pytest cases, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, design review, design failures, plots |
