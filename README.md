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
                |  |            |         | VBN VBP VCN VCP
  INP ------ XP +--+--|ota_core |--+------+--- OUTN
  INN ------ XN +--+--| FC OTA  |--+---------- OUTP
                   |  | SC-CMFB |
                   |  | ICMFB --+--[Cicm]--> XP, XN
                   +--[Cf]--S2--+      PH1 PH1E PH2 --> switch drivers
                        S3 to VCM       PD, BRDY, PH1 --> sequencer --> HOLD, VALID
```

The blocks are a folded-cascode OTA sized by statistical geometric programming, a
switched-capacitor common-mode feedback, an input common-mode feedback, a beta-multiplier
reference with start-up and a bias-ready flag, a transmission-gate switch bank, and a
SystemVerilog wake-up sequencer. Each block has its own design note under doc/.

## Results

Every figure below is from the schematic (xschem leaves netlisted with junction areas and wire-load
estimates, SPICE levels above them), from one `signoff run signoff/stelric.toml` at the four corners of
the locked limits (tt; ss_cold; ss_hot; ff_hot). None is from an extracted layout or from the model, which
do not exist yet. The worst corner is the one nearest its limit.

| Figure | Limit | tt | Worst, corner |
|---|---|---|---|
| Conversion error at dC = +200 fF | within ±3% | -1.67% | -2.64%, ss_hot |
| Conversion error under mismatch, 10 samples at tt | within ±3% | -1.46 to -2.49% | |
| Settling error at the sampling edge | at most 0.1% | 0.028% | 0.085%, ss_hot |
| Input-referred noise per sample (estimate from .noise plus kT/C) | at most 0.5 fF | 0.27 fF | 0.33 fF, ss_hot |
| Phase margin, charge transfer | at least 60° | 88.2° | 87.0°, ff_hot |
| Phase margin, autozero | at least 60° | 81.8° | 76.6°, ss_hot |
| Phase margin, common-mode loop | at least 60° | 85.2° | 85.2°, ss_cold |
| Phase margin, input common-mode loop | at least 60° | 88.1° | 87.9°, ff_hot |
| Summing-node common-mode shift | within ±1 mV | 0.03 mV | 0.21 mV, ff_hot |
| Reference start-up to 1% | at most 5 us | 0.64 us | 0.84 us, ss_cold |
| Wake-up, PD falling to the first valid sample | at most 20 us | 14.9 us | 14.9 us, every corner |
| Error of the first valid sample | at most 0.1% | 0.0001% | 0.032%, ss_hot |
| Samples flagged valid that are wrong (supply ramp, PD entry at a sampling edge) | 0 | 0 | 0, every corner |
| Supply at which BRDY rises on a 1 ms ramp | 1.45 to 1.6 V | 1.50 V | 1.57 V, ss_hot |
| Supply at which VALID first rises on the same ramp | 1.45 to 1.62 V | 1.51 V | 1.59 V, ss_hot |
| Power-down current (VDD, VCM and VEX) | at most 2 uA | 0.0004 uA | 0.37 uA, ff_hot |
| Active power at 200 kS/s | at most 1 mW | 0.17 mW | |
| Offset after CDS, 3σ of 20 samples (stretch) | within ±2 fF | 0.68 fF | |

The model's agreement and linearity, the sequencer's own bench, reset test and flow, and the layout of
ota_core are not built yet. signoff/pending lists them, with every other open item.

## Getting started

Two commands do all the set-up on a fresh machine, including the packages from the
distribution and the pinned Python packages of requirements.txt:

| Command | What it does |
|---|---|
| `make main` | builds the netlists and the sequencer, and runs the whole front end converting at typical, printing its figures |
| `make test` | builds the same and runs the project's tests (pytest) |

`make sizing` reruns the OTA's sizing sweep, fit and geometric program (about four minutes on three cores), and
`make signoff` runs the whole sign-off.

## Tools

The project needs these tools on the path, as the machine image provides them: ngspice 45 with
d_cosim and Icarus Verilog's libvvp, xschem, Icarus Verilog, Yosys with read_slang, tclsh, GNU
make, patch, and Python 3.11 with numpy, scipy, matplotlib and pytest. It designs on the SKY130
kit under `$PDK_ROOT` (sky130_fd_pr devices and sky130_fd_sc_hd cells).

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
| rtl/ | the sequencer and its build scripts |
| sizing/ | the sweep, the fit and the geometric program of the OTA, and their generated summary |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| doc/ | block design notes, the design-review table and the notes on design failures |
| tests/ | pytest tests, test cases and planted faults |

Built files go under build/ and are never committed.
