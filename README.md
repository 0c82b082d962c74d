# Stelric

Stelric is a capacitive sensor front end for a differential MEMS pressure sensor, built as a
hard macro on the SKY130 process. A fully differential switched-capacitor charge amplifier with
correlated double sampling turns the sensor's capacitance difference into a settled differential
voltage at 200 kS/s, from one supply of 1.62 to 1.98 V over -40 to 125 C. A power-down pin and a
wake-up sequencer give it a defined start.

```
        VEX  VCM                           VDD VSS PD
         |    |                             |   |   |
  EXC <--+-- excitation --+            +----+---+---+----+
         |   switches     |            | bias: beta      |--> BRDY
  INP ---+---------[Cref]-+-EXR        | multiplier +    |
         |                             | start-up        |
         +--S1--+  +--[Cf]--S2--+      +--+--------------+
                |  |            |         | VBN VBP VCN VCP VNS VPS
  INP ------ XP +--+--|ota_core |--+------+--- OUTN
  INN ------ XN +--+--| FC OTA  |--+---------- OUTP
                   |  | SC-CMFB |
                   |  | ICMFB --+--[Cicm]--> XP, XN
                   +--[Cf]--S2--+      PH1 PH1E PH2 --> switch drivers
                        S3 to VCM       PD, BRDY, PH1 --> sequencer --> HOLD, VALID
```

The blocks are a folded-cascode OTA with boosted cascodes, sized by statistical geometric
programming, a switched-capacitor common-mode feedback, an input common-mode feedback, a
beta-multiplier reference with start-up and a bias-ready flag, a transmission-gate switch bank,
and a SystemVerilog wake-up sequencer. The OTA core (the OTA with both common-mode loops) is
drawn in Magic, and every bench that holds it simulates its extracted netlist. Each block has its
own design note under doc/.

## Results

The figures below come from one whole `signoff run signoff/stelric.toml` of this revision at the five
corners of the locked limits (tt; ss_cold; ss_hot; ss_hot_high; ff_hot). In that run every bench that
holds the OTA core simulates its extracted netlist (Magic, capacitance only), and the bias block and the
switch bank are schematics (xschem leaves netlisted with junction areas and wire-load estimates). The rows
on the model come from the model bench of the same run, whose parameters are block runs of the extracted
core and the bias block at each corner. The worst corner is the one nearest its limit. The datasheet,
doc/datasheet.rst, gives the full table with minimum, typical and maximum, the timing and the curves.

| Figure | Limit | tt | Worst, corner |
|---|---|---|---|
| Conversion error at dC = +200 fF | within ±3% | -0.53% | -0.67%, ss_hot |
| Conversion error at dC = +250 and -250 fF (full scale) | within ±3% | -0.53%, -0.50% | -0.68%, ss_hot |
| Conversion error with the sensor's rest capacitance at 2.2 pF (ss_hot) and 1.8 pF (ss_hot_high, ss_cold), +200 and -250 fF | within ±3% | | -0.68%, ss_hot, 2.2 pF |
| Conversion error under mismatch, 10 samples at tt | within ±3% | -0.26 to -0.67% | |
| Conversion error under mismatch, 10 samples at ss_hot, +200 and +250 fF | within ±3% | | -0.42 to -0.80% |
| Settling error at the sampling edge | at most 0.1% | 0.000000005% | 0.00002%, ss_hot |
| Summing-node common-mode shift at the sampling edge, rest capacitance 1.8 to 2.2 pF | within ±1 mV | 0.01 mV | 0.45 mV, ss_hot, 2.2 pF |
| Input-referred noise per sample (estimate from .noise plus kT/C) | at most 0.5 fF; project target 0.42 fF | 0.29 fF | 0.36 fF, ss_hot_high |
| VDS - VDS,sat of the sources, PMOS cascodes, NMOS cascodes and sinks at ±full scale | at least 30 mV each | 71, 269, 240, 82 mV | 48 mV ff_hot, 52, 59, 49 mV ss_hot |
| Same, 10 mismatch samples at ss_hot | at least 30 mV each | | 33.9, 34.6, 38.9, 34.6 mV |
| Phase margin, charge transfer | at least 60° | 84.6° | 83.3°, ss_cold |
| Phase margin, autozero | at least 60° | 69.1° | 61.9°, ss_cold |
| Phase margin, common-mode loop | at least 60° | 85.5° | 83.9°, ss_cold |
| Phase margin, lowest of the four cascode booster loops | at least 60° | 64.5° | 64.3°, ss_cold |
| Phase margin, input common-mode loop | at least 60° | 75.3° | 74.2°, ss_hot |
| Phase margin, ICMFB amplifier in autozero | at least 60° | 66.3° | 63.5°, ss_cold |
| Reference start-up to 1% | at most 5 us | 1.14 us | 1.40 us, ss_hot_high |
| Wake-up, PD falling to the first valid sample, worst phase | at most 20 us | 16.7 us | 17.9 us, ss_hot_high |
| Error of the first valid sample | at most 0.1% | 0.0001% | 0.0019%, ss_cold |
| Samples flagged valid that are wrong (supply ramp of the bias block, PD entry at a sampling edge, wakes at the worst phases) | 0 | 0 | 0, every corner |
| Samples flagged valid that are wrong, whole front end, stepped supply ramp 1.35 to 1.62 V with PD low and every step in PH1, ±250 fF, 10 samples each at ff_hot | 0 | | 1 to 6 in each run, **missed** |
| Supply at which BRDY rises on a 1 ms ramp, 10 samples at ff_hot and ss_cold | 1.5 to 1.6 V | 1.565 V | 1.540 to 1.587 V |
| Supply at which VALID first rises on the same ramp | 1.5 to 1.62 V | 1.578 V | 1.553 to 1.594 V |
| Power-down current (VDD, VCM and VEX) | at most 2 uA | 0.0006 uA | 0.90 uA, ff_hot |
| Active power at 200 kS/s | at most 1 mW | 0.19 mW | |
| Offset after CDS, 3σ of 20 samples (stretch) | within ±2 fF | -0.82 to 0.77 fF | -0.74 to 0.72 fF, ss_hot |
| Bias lines settled to 0.1%, time left of the 5 us after BRDY | at least 0 | 5.0 us | 5.0 us, tt |
| Model gain against the transistors' at the same corner | within ±2% | 0.01% | 0.07%, ss_cold |
| Model error less the transistors', +200 and -250 fF | within ±0.1 points | -0.01 | +0.07, ss_cold |
| INL over ±250 fF on the model (stretch, and a project row) | at most 0.1% FS | 0.0001% | 0.0026%, ss_hot |
| Sequencer bench failures, and unknown outputs after reset in Icarus | 0 | 0 and 0 | |
| Sequencer through the stock flow: violations, worst setup and hold slack at slow and fast with 5% derate | 0, at least 0 ns | 0, 0.258 ns, 0.155 ns | |

The drawn core alone (`signoff run signoff/ota_core.toml`) passes DRC, LVS and its stability row on the
extracted core, 83.3 to 84.9° at the five corners, in an area of 79,321 um^2.

PD must stay high at power-up until the supply has settled within 1.62 to 1.98 V. With PD low through
a supply ramp, the supply detector lets the sequencer flag samples valid below 1.62 V, and the samples
taken while the supply still rises are wrong, by several percent on a ramp of 100 us, because the
summing-node common mode follows VDD during PH2. No bench of the sign-off moves the supply during PH2,
so no figure is given for a continuous ramp.

The whole-front-end supply ramp of the sign-off is a stepped ramp whose steps are all taken in PH1, and
it misses its row. Its measurement judges each sample flagged valid against the settled conversion at
the supply where it was taken, and 3 to 6 samples a run are wrong at +250 fF and 1 to 2 at -250 fF. The
row stands in signoff/pending with its figure, beside the figures that the crossings outside the corners
miss and the compact redraw of the core, which is not built. The five planted faults (no_startup,
vns_resistor, model_gain_sign and sequencer_one_count in the whole front end, layout_pair_pins in the
drawn core) are each caught.

## Getting started

Two commands do all the set-up on a fresh machine, including the packages from the
distribution and the pinned Python packages of requirements.txt:

| Command | What it does |
|---|---|
| `make main` | builds the netlists, the sequencer and the layout of the OTA core, and runs the whole front end converting at typical, printing its figures |
| `make test` | builds the same and runs the project's tests (pytest) |

`make sizing` reruns the OTA's sizing sweep, fit and geometric program (about 20 minutes on three cores),
`make signoff` runs the sign-off of the whole front end, `make crossings` runs the shortest benches at three crossings of process, supply, temperature and passives that no corner holds (about 30 minutes on two cores, outside CI; the OTA core's design note keeps its figures), `make flow` takes the sequencer through the stock
OpenROAD flow (about a minute), `make sequencer-check` runs the sequencer's bench and reset test, `make plots`
draws the datasheet's curves again from the last whole sign-off run, and `make doc/ota_core_layout.png` draws
the picture of the layout again.

## Tools

The project needs these tools on the path, as the machine image provides them: ngspice 45 with
d_cosim and Icarus Verilog's libvvp, xschem, Icarus Verilog, Yosys with read_slang, Magic, tclsh,
GNU make, patch, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (platform sky130hd),
and Python 3.11 with numpy, scipy, matplotlib and pytest. The picture of the
layout needs KLayout's Python module in `$PYTHON_EXE`. It designs on the SKY130 kit under
`$PDK_ROOT` (sky130_fd_pr devices and sky130_fd_sc_hd cells, and Magic's kit set-up).

Sign-off is the `signoff` command, a tool that the project needs and does not contain. CI runs
`signoff run` on each configuration in signoff/, which compares the locked limits. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list, signoff/pending, which CI prints.

## Layout of the repository

| Folder | Content |
|---|---|
| analog/ | block descriptions (*.tcl), the xschem schematics and symbols typed out from them by analog/schgen.tcl |
| netlist/ | hand-written SPICE levels above the leaves (ota_core, stelric) and the co-simulation view of the sequencer |
| benches/ | ngspice decks, one for each bench, and the measurement script that turns their waveforms into figures |
| rtl/ | the sequencer, its build scripts, its bench and reset test, and the stock-flow script with its constraints |
| model/ | the real-number model of the front end, its transfer bench and the model bench that takes its parameters |
| sizing/ | the sweep, the fit and the geometric program of the OTA, and their generated summary |
| layout/ | the Magic Tcl script of the drawn OTA core, its build rules and the script that draws its picture |
| signoff/ | the sign-off configurations of the whole front end (stelric.toml) and of the drawn core (ota_core.toml), the copies of the locked limits and the pending list |
| doc/ | the datasheet and its plot script, block design notes, the design-review table and the notes on design failures |
| tests/ | pytest tests, test cases and planted faults |

Built files go under build/ and are never committed.
