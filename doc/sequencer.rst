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
kit cells, Verilog              build/rtl/sequencer_cells.v       reset test
inside the real-number model    model/stelric_model.sv            sequencer bench, model bench
==============================  ================================  =====================================

``make rtl`` compiles the RTL with Icarus into build/rtl/sequencer.vvp, synthesises it with Yosys onto sky130_fd_sc_hd cells at the tt Liberty (build/rtl/sequencer_cells.v), and types out the kit-cell view. Low-power (lpflow) and probe cells are excluded from mapping. The mapped design has two sky130_fd_sc_hd__dfstp_1 flops, a nor2b_1 for the reset, a nor2_1 for VALID and a conb_1 tie cell.

The co-simulated view runs the compiled RTL in d_cosim. Its inputs switch at half the supply, with no band of unknown states, because Icarus takes a step into x as a clock edge. Its outputs are scaled to the supply and driven onto HOLD and VALID by sky130_fd_sc_hd__buf_2 cells, so the nets are driven by transistors. Each bridge and the co-simulation are set to 50 ps, and the output follows an input about 0.75 ns later at tt. d_cosim outputs start at zero, so HOLD is low in the operating point and rises about 0.2 ns into the transient. A bench that needs the reset state from the start must begin with PD high and measure nothing in the first nanoseconds.

Icarus runs one simulation per process, so a deck can hold only one instance of the co-simulated view and run only one analysis, which must be the transient. A second instance crashes ngspice. A separate ``op`` analysis before the transient, or a second transient after ``reset``, prints "This VVP simulation has already run and can not be reused" and leaves HOLD and VALID frozen, while ngspice still exits with status 0. Cases with several front ends run as separate decks or use the kit-cell view.

In a transient of the kit-cell view at ff, 125 C and 1.98 V, with PD high and BRDY low, the logic draws 6.0 nA with PH1 low, 6.5 nA with PH1 high and 21 nA on average with PH1 running at 200 kHz. At ff, 100 C and 1.95 V the same transient gives 1.5 nA, against 47 nA summed from the cell leakage of the kit's ff_100C_1v95 Liberty, so the sleep budget is taken from the transistors and not from Liberty.

Verification
------------

``bash rtl/sequencer_check.sh`` runs two benches in Icarus and prints the figures of the sequencer bench (rows sequencer_bench and sequencer_reset).

The self-checking bench, rtl/sequencer_tb.sv, drives the real-number model of the front end, which holds this RTL and makes BRDY from PD and the supply. One picosecond after every change of PD, BRDY, PH1, HOLD or VALID it compares HOLD and VALID with a reference written from the rules above. It places releases 1 ps, 1 ns, 10 ns, 40 ns and 2.5 us on either side of a PH1 edge and checks that HOLD falls at exactly the second edge. VALID must be low one delta after PD rises and in the same time step. It also checks supply dips below the detector's trip while running and between the counted edges, PD pulses shorter than the start-up delay, PD rising 1, 20 and 100 ns before a sampling edge, the wake-up time over a sweep of 20 phases (at most 20 us) and every flagged sample against the settled output (within 0.1%). It prints one line for each failed check and the count as failures. Its parameters are in tests/cases/sequencer_model.params, values near the typical corner's block runs. The gain levels there are round numbers and no check depends on them, because every flagged sample is compared with the model's own settled output.

The reset test, rtl/reset_tb.sv, starts with every input unknown, applies the reset at 10 ns by BRDY low or by PD high, and then runs 20000 steps of a fixed-seed sequence of PD, BRDY and PH1. From 2 ns after the first reset it counts every X or Z on HOLD or VALID at each change and each PH1 edge. It runs on the RTL and on the kit-cell netlist with the kit's functional Verilog models (compiled with FUNCTIONAL and a unit delay of 1 ns, which the 2 ns cover), once for each cause of reset, and the counts add up to unknown_outputs.

The planted fault sequencer_one_count takes HOLD from the first stage, so one PH1 edge is counted. The bench catches it by the edge count. Six other slips were tried once on scratch copies of the tree, outside CI, and each was caught: VALID taken from the first stage, a three-stage count, a synchronous reset, a reset on PD alone, a reset on BRDY alone, and VALID without PD in its gate. VALID without PD in its gate is caught only by the check one delta after PD rises, because zero-delay RTL shows no gate delay. A reset on BRDY alone is caught only where the bench forces BRDY high with PD high, because the model's BRDY already falls with PD.

Stock flow
----------

``bash rtl/flow.sh`` takes the RTL through the kit's stock OpenROAD flow (platform sky130hd) in a 50 by 50 um die, with the constraints of rtl/flow/constraint.sdc, and then times the routed design in OpenROAD with one corner loaded at a time and a derate of 5% (early 0.95, late 1.05). The slow corner is sky130_fd_sc_hd__ss_n40C_1v60, because at 1.60 V the kit's cells are slower cold than at 100 C and the kit has no view at 125 C, and the fast corner is ff_n40C_1v95. It prints the routing and antenna violations and the worst setup and hold slack of the two corners (rows flow_violations, flow_setup and flow_hold). The flow's make lvs is not used.

PH1 is the clock at 5 us. HOLD must settle while PH1 is still high, because the switch block forms P1 from PH1 or HOLD, so HOLD and VALID each have a path delay of 2.2 us from PH1, the length of its high phase. These are path delays and not output delays, because an output delay would also count against the bounds from PD and BRDY below.

PD and BRDY are asynchronous to PH1 and reach HOLD and VALID through the set pins of the flops. OpenSTA leaves the preset and clear arcs of a flop untimed by default, so rtl/flow/slack.tcl enables them before it reads the design and stops if they stay disabled. PD and BRDY have a 5 ns bound to HOLD and to the flops, and BRDY a 5 ns bound to VALID, with no removal or hold check, because the two stages synchronise the release of the reset. PD lowers VALID through its own gate. Its route through SET_B and HOLD reaches the same gate later and never decides when VALID falls, so that route is a false path, and the route through the gate has a bound of 1 ns. The timing script stops when no timed path from PD to VALID is left outside the flops.

The setup figure is the bound from PD to VALID through its gate. The hold figure is the path between the two flops at the fast corner. In ``make flow`` of this revision the flow gives no violations, a worst setup slack of 0.258 ns (slow corner, PD to VALID) and a worst hold slack of 0.155 ns. The other asynchronous paths have at least 3.38 ns of slack at the slow corner, and HOLD settles 2197.9 ns ahead of its bound.

The flow's parasitic extraction has one corner, so both corners are timed with the nominal SPEF.

Slip on the asynchronous paths
------------------------------

The slip that takes VALID from HOLD alone (``assign VALID = ~HOLD``) was routed through the stock flow on a scratch copy of rtl/, outside CI. The sequencer and the slip were each timed by the flow's timing script under three sets of constraints: the earlier ones with the arcs disabled, the arcs enabled with a 5 ns bound alone, and those of this revision. The slacks in ns are at the slow corner.

===========================================  ===========  ===========  ===========  ==========  =============
Constraints                                  Design       Worst setup  PD to VALID  PD to HOLD  BRDY to VALID
===========================================  ===========  ===========  ===========  ==========  =============
arcs disabled, 5 ns from PD and BRDY         as designed  4.258        4.258        not timed   not timed
arcs disabled, 5 ns from PD and BRDY         slip         4.678        not timed    not timed   not timed
arcs enabled, 5 ns to HOLD and VALID         as designed  3.377        3.509        3.600       3.377
arcs enabled, 5 ns to HOLD and VALID         slip         3.380        3.533        3.616       3.380
arcs enabled, 1 ns from PD through its gate  as designed  0.258        0.258        3.600       3.377
arcs enabled, 1 ns from PD through its gate  slip         stops        false path
===========================================  ===========  ===========  ===========  ==========  =============

With the arcs enabled and a 5 ns bound alone, the slip moves the worst setup slack by 2 ps. A gate's output is timed from its latest input, and for VALID that is HOLD, reached through SET_B, in both designs. With the bound through the gate, the timing script stops at both corners, because the slip leaves no timed path from PD to VALID outside the flops, and the flow fails. The sequencer bench catches the same slip by its check one delta after PD rises.
