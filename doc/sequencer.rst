Wake-up sequencer
=================

The sequencer holds the integrator in reset after power-down until the bias has settled, and then flags the samples that are valid. It is a two-stage shift register clocked by the rising edge of PH1. Both flops are set asynchronously while PD is high or BRDY is low. After the reset is released, zeros shift in, and HOLD is the output of the second stage. VALID is the NOR of HOLD and PD.

Ports
-----

======  =========  ===========================================================
Port    Direction  Function
======  =========  ===========================================================
PD      in         power-down, high is off, resets the sequencer
BRDY    in         bias ready from the bias block, low resets the sequencer
PH1     in         sample clock, counted on its rising edge
HOLD    out        high holds the switches in the PH1 state and keeps S2 open
VALID   out        high in every period whose sample is valid
======  =========  ===========================================================

Operation
---------

=========  ======================================================  ====  =====
State      Entered                                                 HOLD  VALID
=========  ======================================================  ====  =====
reset      PD high or BRDY low, at once                            1     0
waiting    first PH1 rising edge after the reset is released       1     0
running    second PH1 rising edge after the reset is released      0     1
=========  ======================================================  ====  =====

VALID is also low whenever PD is high, whatever the state.

Timing rules
------------

The delays and currents in this note come from scratch ngspice transients of the two views at tt (ff for the leakage), outside the project's benches, and were not kept. The macro's own figures are those of the wakeup, ramp and sleep benches.

The reset acts asynchronously, so HOLD rises within the set-to-output delay of a flop (0.45 ns at tt in the kit-cell view) and needs no clock.

The release of the reset is asynchronous to PH1, so it passes two flop stages. HOLD falls and VALID rises at the second PH1 rising edge after the release, which is 5 to 10 us later with the 5 us period of PH1. A release that falls inside the recovery time of a flop may miss the first edge and is counted from the next one.

VALID falls within one gate of PD rising, because PD drives the NOR gate that makes VALID directly. At tt in the kit-cell view VALID falls 0.24 ns after PD crosses half the supply, ahead of HOLD and of every clamp that PD drives.

Every flop is in a known state at power-up with PD low, because BRDY stays low while the supply ramps.

Views
-----

==============================  ================================  =====================================
View                            Source                            Used for
==============================  ================================  =====================================
RTL                             rtl/sequencer.sv                  synthesis and co-simulation
co-simulated                    netlist/sequencer_cosim.spice     benches on transistors with fast logic
kit cells                       build/rtl/sequencer_cells.spice   sleep current on transistors
==============================  ================================  =====================================

``make rtl`` compiles the RTL with Icarus into build/rtl/sequencer.vvp, synthesises it with Yosys onto sky130_fd_sc_hd cells at the tt Liberty (build/rtl/sequencer_cells.v), and types out the kit-cell view. Low-power (lpflow) and probe cells are excluded from mapping. The mapped design has two sky130_fd_sc_hd__dfstp_1 flops, a nor2b_1 for the reset, a nor2_1 for VALID and a conb_1 tie cell.

The co-simulated view runs the compiled RTL in d_cosim. Its inputs switch at half the supply, with no band of unknown states, because Icarus takes a step into x as a clock edge. Its outputs are scaled to the supply and driven onto HOLD and VALID by sky130_fd_sc_hd__buf_2 cells, so the nets are driven by transistors. Each bridge and the co-simulation are set to 50 ps, and the output follows an input about 0.75 ns later at tt. d_cosim outputs start at zero, so HOLD is low in the operating point and rises about 0.2 ns into the transient. A bench that needs the reset state from the start must begin with PD high and measure nothing in the first nanoseconds.

Icarus runs one simulation per process, so a deck can hold only one instance of the co-simulated view and run only one analysis, which must be the transient. A second instance crashes ngspice. A separate ``op`` analysis before the transient, or a second transient after ``reset``, prints "This VVP simulation has already run and can not be reused" and leaves HOLD and VALID frozen, while ngspice still exits with status 0. Cases with several front ends run as separate decks or use the kit-cell view.

In a transient of the kit-cell view at ff, 125 C and 1.98 V, with PD high and BRDY low, the logic draws 6.0 nA with PH1 low, 6.5 nA with PH1 high and 21 nA on average with PH1 running at 200 kHz. At ff, 100 C and 1.95 V the same transient gives 1.5 nA, against 47 nA summed from the cell leakage of the kit's ff_100C_1v95 Liberty, so the sleep budget is taken from the transistors and not from Liberty.

Verification status
-------------------

The sequencer's own self-checking bench, its reset test in Icarus and its run through the stock OpenROAD flow are not built yet. The behaviour above has been shown only in ngspice transients of both views at tt (wake-up, reset by BRDY, reset by PD, and a release 1 ns ahead of a PH1 edge) and in the sleep-current transient of the kit-cell view. In plain Icarus a reset that is already asserted at time zero gives the always block no edge, so the outputs stay unknown until the first PH1 edge, and the reset test must assert PD or lower BRDY after time zero.
