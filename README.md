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

The figures below come from one whole `signoff run signoff/stelric.toml` of this revision at the four
corners of the locked limits (tt; ss_cold; ss_hot; ff_hot). In that run every bench that holds the OTA core
simulates its extracted netlist (Magic, capacitance only), and the bias block and the switch bank are
schematics (xschem leaves netlisted with junction areas and wire-load estimates). The column "schematic"
gives the same figure with the OTA core as a schematic too, from `signoff sim signoff/stelric.toml BENCH
--schematic --samples 0` at each corner. The benches that hold an inner net of the core (stability and
noise) are written for the extracted core's flat names and were not run on its schematic. The rows on
the model come from the model bench of the same run, whose parameters are block runs of the extracted
core and the bias block at each corner. The worst corner is the one nearest its limit. The datasheet,
doc/datasheet.rst, gives the full table with minimum, typical and maximum, the timing and the curves.

| Figure | Limit | tt, extracted | Worst, extracted, corner | Worst, schematic, corner |
|---|---|---|---|---|
| Conversion error at dC = +200 fF | within ±3% | -0.53% | -0.73%, ss_hot | -0.70%, ss_cold |
| Conversion error at dC = +250 fF (full scale) | within ±3% | -0.53% | -0.76%, ss_hot | -0.71%, ss_hot |
| Conversion error at dC = -250 fF (full scale) | within ±3% | -0.51% | -0.73%, ss_hot | -0.71%, ss_hot |
| Conversion error under mismatch, 10 samples at tt | within ±3% | -0.29 to -0.84% | | |
| Conversion error under mismatch, 10 samples at ss_hot, +200 and +250 fF | within ±3% | | -0.49 to -1.01% | |
| Settling error at the sampling edge | at most 0.1% | 0.00001% | 0.0017%, ss_cold | |
| Summing-node common-mode shift at the sampling edge | within ±1 mV | -0.22 mV | -0.49 mV, ss_cold | |
| Input-referred noise per sample (estimate from .noise plus kT/C) | at most 0.5 fF | 0.41 fF | 0.46 fF, ss_hot | |
| Phase margin, charge transfer | at least 60° | 87.0° | 86.7°, ss_hot | |
| Phase margin, autozero | at least 60° | 78.6° | 74.6°, ss_hot | |
| Phase margin, common-mode loop | at least 60° | 85.4° | 84.2°, ss_cold | |
| Phase margin, input common-mode loop | at least 60° | 85.3° | 84.6°, ff_hot | |
| Phase margin, ICMFB amplifier in autozero | at least 60° | 70.6° | 65.4°, ff_hot | |
| Reference start-up to 1% | at most 5 us | 0.64 us | 0.84 us, ss_cold | |
| Wake-up, PD falling to the first valid sample, worst phase | at most 20 us | 17.2 us | 18.2 us, ss_cold | |
| Error of the first valid sample | at most 0.1% | 0.0006% | 0.0034%, ss_hot | |
| Samples flagged valid that are wrong (supply ramp of the bias block, PD entry at a sampling edge, wakes at the worst phases) | 0 | 0 | 0, every corner | |
| Samples flagged valid that are wrong, whole front end, supply ramp 1.35 to 1.62 V, ±250 fF, 10 samples at ff_hot | 0 | | 0 to 2 in each run, **missed** | |
| Supply at which BRDY rises on a 1 ms ramp, 10 samples at ff_hot and ss_cold | 1.5 to 1.6 V | 1.56 V | 1.539 to 1.582 V | |
| Supply at which VALID first rises on the same ramp | 1.5 to 1.62 V | 1.57 V | 1.553 to 1.594 V | |
| Power-down current (VDD, VCM and VEX) | at most 2 uA | 0.0005 uA | 0.45 uA, ff_hot | |
| Active power at 200 kS/s | at most 1 mW | 0.17 mW | | |
| Offset after CDS, 3σ of 20 samples (stretch) | within ±2 fF | -0.99 to 0.86 fF | -0.91 to 0.82 fF, ss_hot | |
| Bias lines settled to 0.1%, time left of the 5 us after BRDY | at least 0 | 6.4 us | 6.1 us, ff_hot | |
| Model gain against the transistors' at the same corner | within ±2% | -0.02% | 0.08%, ss_hot | |
| INL over ±250 fF on the model (stretch, and a project row) | at most 0.1% FS | 0.0003% | 0.013%, ss_hot | |
| Sequencer bench failures, and unknown outputs after reset in Icarus | 0 | 0 and 0 | | |
| Sequencer through the stock flow: violations, worst setup and hold slack at slow and fast with 5% derate | 0, at least 0 ns | 0, 4.26 ns, 0.155 ns | | |

The drawn core alone (`signoff run signoff/ota_core.toml`) passes DRC, LVS and its stability row on the
extracted core, 86.7 to 87.0° at the four corners, in an area of 45,722 um^2.

The whole-front-end supply ramp misses its row at ff_hot and stands in signoff/pending with its figure,
beside the crossing runs that no corner holds. The four planted faults (no_startup, vns_resistor and
sequencer_one_count in the whole front end, layout_pair_pins in the drawn core) are each caught.

## Getting started

Two commands do all the set-up on a fresh machine, including the packages from the
distribution and the pinned Python packages of requirements.txt:

| Command | What it does |
|---|---|
| `make main` | builds the netlists, the sequencer and the layout of the OTA core, and runs the whole front end converting at typical, printing its figures |
| `make test` | builds the same and runs the project's tests (pytest) |

`make sizing` reruns the OTA's sizing sweep, fit and geometric program (about four minutes on three cores),
`make signoff` runs the sign-off of the whole front end, `make flow` takes the sequencer through the stock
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
