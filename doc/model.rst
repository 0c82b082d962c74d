Real-number model
=================

The model in model/stelric_model.sv is a SystemVerilog description of the front end in real numbers. It takes one sample a period, at the falling edge of PH2, and contains the RTL of the wake-up sequencer, so HOLD and VALID come from the same logic as on transistors. Its parameters come from block runs at one corner, which model/characterise.py makes through the sign-off netlist of that corner.

Ports
-----

======  =========  ==========================================================================
Port    Direction  Function
======  =========  ==========================================================================
PD      in         power-down, high is off
PH1     in         autozero phase, clocks the sequencer
PH2     in         charge-transfer phase, its falling edge is the sampling edge
VDD     in         supply in volts, compared with the supply detector's trip
DCAP    in         sensor capacitance difference in farads
VOUT    out        differential output at the last sampling edge, in volts
BRDY    out        bias ready
HOLD    out        from the sequencer
VALID   out        from the sequencer
======  =========  ==========================================================================

Charge transfer
---------------

In PH2 the sensor's charge 2 ΔC Vex lands on the feedback capacitors. With a finite OTA gain the summing nodes keep an error of VOUT / A, and the capacitors on them take their share, so that

    VOUT (1 + 1 / (A(VOUT) β)) = 2 ΔC Vex / Cf

where A(VOUT) is the OTA's large-signal DC gain at that output level, β the feedback factor and Cf the feedback capacitance. A depends on VOUT, so the model solves the equation by fixed-point iteration, which converges in a few steps because 1 / (A β) is below 1%. The residual offset after the autozero and a first-order settling term are added:

    VOUT(t) = (VOUT + Voff) (1 - exp(-t / τ)) (1 - exp(-ln(1000) (t - tPD) / tbias))

with t the time from the rising edge of PH2 to the sampling edge, τ the inverse of the PH2 loop's crossover in radians, and tPD the fall of PD. The last factor is the bias lines' own settling, first order and 0.1% at tbias after PD falls. While HOLD or PD is high the output is zero, because the switches hold the PH1 state.

Wake-up
-------

BRDY rises brdy_delay after PD falls, as long as PD stays low and VDD is at or above the detector's trip. It falls at once when PD rises or VDD drops below the trip. A PD pulse shorter than brdy_delay restarts the wait. The sequencer then counts its two PH1 edges exactly as the RTL does.

Parameters
----------

One text file a corner, a name and a value a line and one line for each gain level.

===========  =======================================================================================
Name         Taken from
===========  =======================================================================================
vex          the excitation level of the benches, 0.8 V
cf           the replica of one feedback capacitor in the transistor conversion, plus the wiring estimate across Cf in the top level (2.5 fF)
beta         loop gain over OTA gain at 10 Hz, at zero output, in the block run of the OTA core
tau          1 / (2π fc), fc the crossover of the same loop
offset       the OTA's input offset at zero output over A β, the part that the autozero leaves
gain         A at each output level, level over the input's move from zero output in the block run's DC transfer, and the small-signal gain within 0.08 V of zero
brdy_delay   the rise of BRDY after PD falls in the bias block's start-up run
brdy_trip    the supply at which BRDY rises in the bias block's 1 ms supply ramp
bias_settle  the time after PD falls at which every bias line stays within 0.1% of its final value, in the same start-up run
===========  =======================================================================================

The block run of the OTA core puts the extracted core among the front end's own switch block and capacitors, in the PH2 state with the phases static. Inductors of 1 TH hold each summing node at the far output plus an offset, so the DC loop sets the output level, and a DC sweep of the offset gives the transfer from -1.1 to +1.1 V. An ideal servo holds CMC in DC, because the switched-capacitor loop has no DC path. The bias lines are sources at the end of the bias block's start-up run, because the supply detector, a comparator with hysteresis, stops the DC sweep from converging when the bias block is in the same deck.

Model bench
-----------

The model bench is one command, ``python3 model/characterise.py``, which the sign-off tool runs at each corner with that corner's header and netlist. It runs the bias start-up, the block run of the OTA core, the bias supply ramp and two transistor conversions of the whole front end, at ΔC = +200 fF and -250 fF (the decks of the conversion and fullscale_neg benches), writes the parameter file, and runs the model in Icarus over ±250 fF in steps of 25 fF (model/transfer_tb.sv). It exits non-zero when any simulation or reading fails. It also stops before the model runs when the gain table does not reach past the full-scale output 2 × 250 fF × Vex / Cf at both ends, because the model holds the end values of the table beyond it, or when τ is not a positive time. At tt the bench takes about 100 s, of which the two conversions take 30 s each.

=========================  ======================================================================================
Figure                     Definition
=========================  ======================================================================================
gain_match_pct             the model's output at +200 fF against the transistors' at the same corner, in percent
inl_pct                    the largest distance of the model's transfer from its least-squares line, in percent of the magnitude of the span from -250 to +250 fF
model_error_pct            the model's conversion error at +200 fF
model_error_neg_pct        the model's conversion error at -250 fF
transistor_error_pct       the transistors' conversion error at +200 fF
transistor_error_neg_pct   the transistors' conversion error at -250 fF
error_match_pos_pts        model_error_pct less transistor_error_pct, in percentage points
error_match_neg_pts        model_error_neg_pct less transistor_error_neg_pct, in percentage points
error_match_pts            the one of the two above that lies further from zero, with its sign
gain_db                    A at zero output
gain_full_db               the lower of A at plus and minus the full-scale output
=========================  ======================================================================================

The conversion error is the deviation of the output from 2 ΔC Vex / Cf in percent, with Cf the replica's capacitance in the transistor run of that point, so the model and the transistors are compared against the same Cf.

What is not modelled
--------------------

Noise, the charge injection of the switches, slewing, mismatch other than the OTA's offset, the hysteresis of the supply detector and the restart of the bias after a supply dip are not in the model. Linear settling alone is taken, because PH2 lasts about 22 time constants of the loop at ss_hot_high, the slowest corner, and more at the others. The benches on transistors judge all of these.

Results
-------

The figures come from ``signoff sim signoff/stelric.toml model --corner CORNER --samples 0`` of this revision at each of the five corners, with the OTA core extracted and the bias block and switch bank as schematics. The errors are conversion errors as defined above, and the gaps are in percentage points.

===========  ==============  =======  =====================  =====================  ============  ============  ========  =============  =====  =========
Corner       gain_match_pct  inl_pct  Error, model, +200 fF  Error, model, -250 fF  Gap, +200 fF  Gap, -250 fF  A at 0 V  A, full scale  β      Crossover
===========  ==============  =======  =====================  =====================  ============  ============  ========  =============  =====  =========
tt           0.011           0.0001   -0.515%                -0.516%                +0.011        -0.014        99.3 dB   99.1 dB        0.062  1.71 MHz
ss_cold      0.066           0.0001   -0.456%                -0.457%                +0.066        +0.045        97.1 dB   96.9 dB        0.065  1.79 MHz
ss_hot       0.059           0.0026   -0.607%                -0.614%                +0.059        +0.030        95.1 dB   92.6 dB        0.059  1.71 MHz
ss_hot_high  0.006           0.0003   -0.457%                -0.458%                +0.006        -0.012        96.7 dB   96.1 dB        0.068  1.36 MHz
ff_hot       -0.005          0.0004   -0.616%                -0.617%                -0.005        -0.038        92.4 dB   92.0 dB        0.058  1.59 MHz
===========  ==============  =======  =====================  =====================  ============  ============  ========  =============  =====  =========

The transistors' errors in the same runs are -0.526 and -0.501% at tt, -0.522 and -0.502% at ss_cold, -0.666 and -0.644% at ss_hot, -0.463 and -0.446% at ss_hot_high and -0.611 and -0.579% at ff_hot, at +200 and -250 fF.

The rows model_match (within ±2%) and inl (at most 0.1% of full scale, a stretch row) are met at every corner, and so are the project rows model_linearity, which gates the same INL figure, and model_error_match, which holds error_match_pts within ±0.1 points. The planted fault vns_resistor gives R2 of the bias block one zero too many (260 um in place of 26 um), which raises the sinks far above their 0.20 V and squeezes the NMOS cascodes at full scale. In the fault check of ``signoff run signoff/stelric.toml --only faults`` the model's INL rises to 0.23% of full scale at ff_hot and 0.096% at ss_hot, so model_linearity fails at ff_hot.

Agreement with the transistors
------------------------------

Of the conversion error, about 0.5% comes from the wiring across Cf and the rest from the OTA's finite gain. That share was 0.05 to 0.25% at the five corners with the OTA before its sources were widened, and is 0.01 to 0.04% with the present OTA (A at full scale 92.0 to 99.1 dB). The row model_match compares the model's gain with the transistors' within ±2%, which tests Vex, Cf and the factor 2 but leaves the OTA's share unseen. The row model_error_match compares the errors themselves, at +200 fF and at -250 fF, within ±0.1 points.

Four slips of the model were tried on scratch copies of the model and of each corner's parameter file, outside CI, with the OTA before its sources were widened, whose gain at full scale was 73.9 to 88.1 dB. They were not run again with the present OTA. The table gives error_match_pts. A slip counts as caught where a corner falls outside ±0.1 points.

========================  ======  =======  ======  ===========  ======  =============================
Slip                      tt      ss_cold  ss_hot  ss_hot_high  ff_hot  Caught
========================  ======  =======  ======  ===========  ======  =============================
none                      -0.041  -0.055   +0.078  -0.072       +0.019
gain table × 0.1          -0.514  -2.261   -0.948  -0.532       -0.537  at every corner
sign of β turned          +0.087  +0.464   +0.269  +0.044       +0.132  at ss_cold, ss_hot and ff_hot
finite-gain term deleted  +0.035  +0.214   +0.158  -0.020       +0.076  at ss_cold and ss_hot
gain table mirrored       -0.041  -0.055   +0.078  -0.072       +0.019  nowhere, a miss
========================  ======  =======  ======  ===========  ======  =============================

The mirrored table is a miss. The block run of the symmetric core gives the same gain at plus and minus each output level to the printed digits, so mirroring does not change the model at all. It would matter only for a table taken from an unbalanced core, which the model bench never runs. Deleting the finite-gain term is caught only where the gain is lowest, because at tt, ss_hot_high and ff_hot the term is 0.05 to 0.06% and within the row's tolerance.

The planted fault model_gain_sign writes the finite-gain correction as a product with the sign of 1 / (Aβ) turned. With the present OTA, whose finite-gain share is small, it gives +0.109 points at ss_cold and +0.124 points at ss_hot in the same fault check, and +0.05 to +0.08 points at the other corners, so model_error_match fails at two corners. With the OTA before its sources were widened it gave +0.463 points at ss_cold.
