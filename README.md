# lagoon-gain

lagoon-gain is a 2.4 GHz low-noise amplifier hard macro for the receive path of a
radio SoC on SKY130. It is a single nfet_01v8 cascode with inductive source
degeneration and a MIM capacitor across the input device's gate and source, so
the input match and the device's current density can be chosen apart. The input
device is 240 um wide at 3 mA, near weak inversion, where its gm follows the
bias current. A 4-bit current-steering DAC sets that current through a cascoded
replica mirror. The tester picks the code at 27 C and 1.8 V so that the gain lands
on its typical value, and a small register block holds the code and the enable.

```
                                                      vdd ── 42 pF decoupling
                                                       │
                                                  Ld ║ R_damp
                lna_core                               │
 rfin ── Cin ── Lg ──┬── M1 ──── M2 ───────────────────┴── Cs ──┬── rfout
                     │  gate │   (gate at vdd, 1 kohm, 1.6 pF)  Cp
                    Cex     src                                 │
                     └───────┤                                 vss
                             Ls
                             │
                            vss

 iref ── lna_dac ── nbias ── lna_mirror ── R_bias ──> gate
            ▲ code[3:0]         ▲
            │                 lna_pd ◄── pd
         lna_ctrl ────────────────────────┘
            ▲ clk, rst_n, we, addr, wdata[3:0]        ──> ready
```

## Results

The core, the mirror and the DAC are drawn in Magic. Every row of
signoff/lna.toml runs on their extracted netlists (capacitance only), with lna_pd
as schematic, the register block synthesised to kit cells at transistor level in
the transient, and the kit's models. The sign-off tool labels these rows "on the
schematic" because lna_pd is not drawn. In the table below each cell gives the
extracted figure from `signoff run signoff/lna.toml` first and, in parentheses,
the schematic figure from `signoff sim signoff/lna.toml sp dac tran --schematic`,
which puts each drawn block's estimated loads back. Rows marked "model" come
from the Verilog-A model, built from block runs at the same corner on the
extracted blocks. RF figures are after trim: the
code is picked at 27 C and 1.8 V with the corner's process and held at the
corner's supply and temperature.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|---|
| S21 at 2.4 GHz (dB) | at least 10 | 16.28 (16.34) | 15.69 (15.66) | 17.07 (16.94) | 17.16 (17.19) | sp |
| NF at 2.4 GHz, 290 K source (dB) | at most 4.5 | 1.61 (1.67) | 1.97 (2.06) | 1.21 (1.27) | 1.17 (1.22) | sp |
| S11 at 2.4 GHz (dB) | at most -8 | -15.5 (-12.8) | -14.7 (-12.8) | -15.0 (-13.7) | -16.5 (-14.0) | sp |
| least Rollett K, 0.1 to 10 GHz | above 1 | 3.35 (3.57) | 3.89 (4.20) | 3.58 (3.93) | 2.57 (2.77) | sp |
| greatest \|Δ\|, 0.1 to 10 GHz | below 1 | 0.998 (0.998) | 0.998 (0.998) | 0.998 (0.998) | 0.998 (0.998) | sp |
| \|S21 - typical\| after trim, 27 C, 1.8 V (dB) | at most 1.0 | 0.00 (0.06) | 0.05 (0.02) | 0.05 (0.02) | 0.03 (0.02) | sp |
| \|S21 - typical\| at reset code 8, untrimmed (dB) | printed | 0.00 (0.64) | 0.41 (0.30) | 0.41 (0.30) | 0.15 (0.70) | sp |
| trim code picked | | 8 (4) | 12 (6) | 12 (6) | 7 (3) | sp |
| tone gain after power-up, writes and wake-up (dB) | at least 10 | 16.19 (16.25) | 15.57 (15.55) | 16.95 (16.83) | 17.08 (17.10) | tran |
| supply power (mW) | at most 12 at tt | 6.14 (5.32) | 6.35 (5.25) | 6.21 (5.12) | 6.66 (5.69) | tran |
| macro's own power-down current (uA) | printed | 0.60 (0.39) | 4.6 (2.9) | 0.36 (0.24) | 0.26 (0.19) | tran |
| DAC INL / DNL (LSB) | at most 0.5 | 0.0004 / 0.0002 (0.0004 / 0.0001) | 0.0009 / 0.0004 (0.0009 / 0.0002) | 0.0003 / 0.0002 (0.0003 / 0.0001) | 0.0004 / 0.0002 (0.0003 / 0.0001) | dac |
| core alone: NF at 2.4 GHz (dB) | at most 4.5 | 1.60 (1.61) | 2.08 (2.03) | 1.27 (1.24) | 1.14 (1.17) | core |
| mirror ratio error, codes 0, 8, 15 (%) | at most 15 | 3.6 (4.6) | 6.7 (3.9) | 6.6 (4.5) | 6.2 (12.2) | mirror |
| \|model S21 - transistor S21\| (dB) | at most 0.5 | 0.12 | 0.09 | 0.10 | 0.13 | model |
| IIP3, model (dBm) | at least -12 at tt | -2.3 | -4.2 | -4.1 | -3.0 | model |
| IIP3, the amplifier's own two-tone (dBm) | printed | -3.5 | | | | model |
| NF, model (dB) | printed | 1.69 | 2.20 | 1.33 | 1.19 | model |
| logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | | logic |
| flow: violations, worst setup / hold slack (ns) | 0, at least 0 | 0, 5.40 / 0.19 | | | | flow |

The trim target, 16.28 dB, is the extracted typical S21 (tt, code 8, 27 C,
1.8 V). The schematic reads 0.64 dB more there, because the estimated loads were
lighter than the extraction, so on the schematic the trim picks lower codes and
the row trim_target misses (0.64 dB against 0.1 dB). That is the expected
schematic figure, not a failure of the extracted design. Over 30 fixed-seed
mismatch samples on the mirror and the DAC at tt, the trimmed error stays at
0.060 dB or less (row trim_mismatch), while the reset code alone would leave up
to 0.35 dB (row trim_untrimmed_mismatch). NF is 1.61 dB at tt against the 3.5 dB
stretch row, and the model's IIP3, -2.3 dBm, meets the -10 dBm stretch row; the
model reads 1.2 dB more IIP3 than the amplifier's own two-tone at tt. The logic
runs in Icarus (RTL, and the reset test on the synthesised netlist too), and the
flow row comes from the kit's stock OpenROAD flow at its slow and fast corners
with a 5% derate. The core alone and the mirror rows come from signoff/lna_core.toml
and signoff/lna_mirror.toml, on the block with its next stage as load; each
drawn block passes DRC and LVS there.

| block | size (um) | area (um2) | from |
|---|---|---|---|
| lna_core | 197.2 x 192.0 | 37,855 | layout; the 42 pF supply decoupling takes about 24,000 |
| lna_mirror | 91.7 x 26.5 | 2,430 | layout |
| lna_dac | 229.3 x 25.6 | 5,883 | layout |
| lna_pd | | about 100 | estimate: four small devices and their ties, not drawn |
| lna_ctrl | 50 x 50 | 2,500 | routed by the stock OpenROAD flow (65 cells, core 1,506) |
| macro | | about 56,000 | estimate: the blocks (48,800) and 15% for the wiring between them |

![S-parameters](doc/plots/sparameters.png)

![Noise figure](doc/plots/noise_figure.png)

![Rollett K](doc/plots/stability.png)

![Trim table](doc/plots/trim_table.png)

![Two-tone linearity](doc/plots/linearity.png)

![lna_core layout](doc/plots/lna_core_layout.png)

![lna_mirror layout](doc/plots/lna_mirror_layout.png)

![lna_dac layout](doc/plots/lna_dac_layout.png)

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
verdict, and only `SIGNOFF PASS` is signed off. All four configurations end in
`SIGNOFF PASS`, and signoff/pending is empty. The project also needs ngspice 45
with libngspice, xschem, Magic, netgen and KLayout (which the sign-off runs for
DRC and LVS), Yosys with read_slang, Icarus Verilog, OpenVAF, OpenROAD with
OpenROAD-flow-scripts in $FLOW_HOME, the SKY130 kit (sky130A) under $PDK_ROOT
and Python 3.11 or newer. The Makefile makes a virtual
environment in .venv and installs the lagoon_gain package there; `.ci/run`
checks the tools, installs what is missing and runs `make check`. On a fresh clone with an empty HOME on 8 cores, `.ci/run` took 19 minutes (1120 s), of which `signoff run signoff/lna.toml` took about 17 (its rows 9, its five planted faults 8).

One bench at one corner, while working:

    make bench BENCH=sp CORNER=tt

Longer runs whose results are recorded in doc/design_review.rst:
`make decoupling-check` (sp with ten times the vdd decoupling),
`make crossing-runs` (every bench, the blocks' own included, at the crossed
corners) and `make dac-compliance` (the DAC's output compliance and the
reference pin's voltage).

## Trim in production

The tester measures |S21| at 2.4 GHz for the codes the procedure asks for and
feeds the readings back through a pipe:

    $ lagoon-trim
    read 8
    15.87
    read 12
    16.33
    read 10
    16.12
    read 11
    16.23
    code = 12
    gain_db = 16.3300
    saturated = 0
    shortfall_db = 0.0000

The readings above are the extracted trim table of a slow part (ss, cap high)
from the sign-off's ss_hot run.

The procedure reads at most five codes. It stops with an error and no code on a
missing or garbled reading, a reading outside typical -4 dB to +3 dB, or a higher
code reading more than 0.2 dB below a lower one. doc/datasheet.rst has the
details.

## Repository

| folder | contents |
|---|---|
| xschem/ | lna_core, lna_mirror, lna_dac and lna_pd schematics and symbols |
| layout/ | Magic scripts of lna_core, lna_mirror and lna_dac |
| spice/ | ind_q15 (lumped inductor, Q 15), lna_analog, lna_top, and each drawn block's estimated loads in spice/loads |
| rtl/ | lna_ctrl register block |
| tb/ | lna_ctrl testbench, reset test and the real-valued model of the analog part |
| flow/ | lna_ctrl through the stock OpenROAD flow, and its timing report |
| model/ | Verilog-A model of the amplifier |
| lagoon_gain/ | trim procedure, RF measurements, ngspice session |
| benches/ | sp, tran, core, model, logic and flow (command benches), dac, mirror and dac_compliance (decks), crossing corners |
| signoff/ | sign-off configurations, locked limits, pending list |
| scripts/ | synthesis, netlist conversion, plots |
| tests/ | pytest cases, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, design review, design failures, plots |
