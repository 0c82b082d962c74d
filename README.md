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

RESULTS_TABLE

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
