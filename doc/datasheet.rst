Stelric capacitive sensor front end
===================================

Stelric converts the capacitance difference of a differential MEMS sensor into a settled differential voltage, one sample every 5 us. It is a hard macro on SKY130 with one supply of 1.62 to 1.98 V, a power-down pin and a wake-up sequencer that flags the valid samples.

Function
--------

The sensor's common electrode is driven between VSS and VEX, and its two sense electrodes sit on the summing nodes INP and INN. In PH1 the OTA is in unity gain, which stores its offset on the summing nodes, and the feedback capacitors are reset to VCM. In PH2 the excitation steps, the sensor's charge difference moves onto the feedback capacitors Cf, and the output settles to

    OUTP - OUTN = 2 ΔC VEX / Cf

with Cf = 0.5 pF at the typical corner. A reference capacitor of the sensor's rest value, driven in antiphase, cancels the rest charge. Correlated double sampling removes the OTA's offset and most of its flicker noise. The host samples the output at the falling edge of PH2.

::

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

The OTA is a folded cascode with gain-boosted cascodes, a switched-capacitor common-mode feedback on its outputs and an input common-mode feedback (ICMFB) that holds the summing-node common mode in PH2 at its PH1E value. The ICMFB holds that value against VCP, a bias line referred to VDD, so the summing-node common mode follows VDD during PH2, and a change of the supply during PH2 changes that period's sample in proportion to ΔC. A beta-multiplier reference with start-up biases every block and raises BRDY once its current and the supply are high enough. The sequencer holds the switches in the PH1 state until two PH1 edges after BRDY, and then raises VALID.

Ports
-----

==========  =========  ===============  ===========================================================================
Port        Direction  Level            Function
==========  =========  ===============  ===========================================================================
VDD, VSS    supply     1.62 to 1.98 V   one supply for the analog blocks and the logic
PD          in         CMOS             power-down, high is off, resets the sequencer
PH1         in         CMOS             autozero phase, also clocks the sequencer
PH1E        in         CMOS             early end of PH1, opens S1 ahead of S3
PH2         in         CMOS             charge transfer, its falling edge is the sampling edge
VEX         in         0.8 V            excitation reference
VCM         in         VDD / 2          output common-mode reference
INP, INN    analog     near VCM         summing nodes, to the sensor's sense electrodes
EXC         out        VSS to VEX       drive of the sensor's common electrode
OUTP, OUTN  out        mean ± 0.46 V    differential output, valid until PH2 falls at the pin and moving within a few
                                        ns after it, so the host samples it no later than that edge (see Timing),
                                        mean VDD / 2 - 45 mV to VDD / 2 + 4 mV at ΔC = +250 fF and VDD / 2 - 58 mV
                                        to VDD / 2 - 17 mV at ΔC = -250 fF
VALID       out        CMOS             high in every period whose sample is valid, once the supply has settled
==========  =========  ===============  ===========================================================================

The output mean, (OUTP + OUTN) / 2 at the sampling edge, is lowest at ss_cold and highest at ff_hot for either sign of ΔC. It was read from the waveforms of the full-scale benches of the sign-off run named under Electrical characteristics, at the sample that their conversion figures measure, on the extracted core. The run prints no figure for it.

Operating conditions
--------------------

=================================  =====================================================
Condition                          Value
=================================  =====================================================
Supply                             1.62 to 1.98 V
Power-up                           PD held high until the supply has settled within 1.62 to 1.98 V
Temperature                        -40 to 125 C
Sample rate                        200 kS/s (5 us period)
Sensor                             rest capacitance 1.8 to 2.2 pF a side (2 pF nominal), ΔC within ±250 fF
Sensor wiring                      1 pF from each of INP, INN and EXC to VSS
Load                               1 pF from each output to VSS
Host source impedance              100 Ω on PD and the phases, 50 Ω on VEX, 200 Ω on VCM
Phase edges                        2 ns
=================================  =====================================================

Electrical characteristics
--------------------------

The figures come from one whole ``signoff run signoff/stelric.toml`` of this revision at the five corners of the sign-off: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high), ss_hot (ss, 1.62 V, 125 C, low), ss_hot_high (ss, 1.62 V, 125 C, high) and ff_hot (ff, 1.98 V, 125 C, low). Typical is tt, and minimum and maximum are taken over the five corners. In that run the OTA core is its extracted layout (Magic, capacitance only), and the bias block and the switch bank are schematics with junction areas and wire-load estimates. The source column says where a figure comes from. The noise figure is an estimate from .noise plus kT/C, because ngspice has no periodic noise analysis.

===============================================  =========  ==========  =========  ========  ====================
Parameter                                        Min        Typ         Max        Unit      Source
===============================================  =========  ==========  =========  ========  ====================
Conversion error at ΔC = +200 fF                 -0.67      -0.53       -0.46      %         extracted core
Conversion error at ΔC = +250 fF                 -0.68      -0.53       -0.47      %         extracted core
Conversion error at ΔC = -250 fF                 -0.64      -0.50       -0.45      %         extracted core
Same, rest capacitance 1.8 or 2.2 pF             -0.68                  -0.43      %         extracted core
Conversion error, 10 mismatch samples at tt      -0.67                  -0.26      %         extracted core
Conversion error, 10 mismatch samples, ss_hot    -0.80                  -0.42      %         extracted core
Settling error at the sampling edge                         5e-9        0.00002    %         extracted core
Summing-node common-mode shift                   -0.28      0.01        0.45       mV        extracted core
Input-referred noise per sample                  0.25       0.29        0.36       fF rms    extracted core
Offset after CDS, 3σ of 20 samples at tt         -0.82                  0.77       fF        extracted core
Integral nonlinearity over ±250 fF                          0.0001      0.0026     % FS      model
Model gain against transistors                   -0.005     0.011       0.066      %         model
OTA DC gain at zero output                       92.4       99.3        99.3       dB        block run
OTA DC gain at full scale                        92.0       99.1        99.1       dB        block run
Phase margin, charge transfer                    83.3       84.6                   deg       extracted core
Phase margin, autozero                           61.9       69.1                   deg       extracted core
Phase margin, output common-mode loop            83.9       85.5                   deg       extracted core
Phase margin, input common-mode loop             74.2       75.3                   deg       extracted core
Phase margin, ICMFB amplifier in autozero        63.5       66.3                   deg       extracted core
Phase margin, cascode booster loops              64.3       64.5                   deg       extracted core
Active power at 200 kS/s                                    0.19                   mW        extracted core
Power-down current (VDD, VCM and VEX)                       0.0006      0.90       uA        extracted core
===============================================  =========  ==========  =========  ========  ====================

The minimum of the full-scale gain (92.0 dB) is at ff_hot, and the maximum at tt. Full scale is VCM ± 0.46 V a side at ss_hot and ff_hot, where Cf is lowest (0.433 pF), and VCM ± 0.35 V at ss_cold and ss_hot_high (0.572 pF). The conversion error is mostly the 2.5 fF of wiring that lies across each feedback capacitor (0.44 to 0.58% over the corners), and the finite gain adds under 0.05%. The rest capacitance of the sensor was run at 2.2 pF at ss_hot and at 1.8 pF at ss_hot_high and ss_cold, where each is worst for the input common-mode loop.

The power-down current is taken at each corner with the sequencer as kit cells on transistors. It is highest at ff_hot, 0.90 uA against the 2 uA of the specification. The OTA DC gain comes from the model bench's block run of the extracted core.

.. image:: datasheet_transfer.png

The transfer of the model over ±250 fF at each corner, and its error against 2 ΔC VEX / Cf with Cf from the replica at that corner, from the model bench of the same run.

.. image:: datasheet_noise.png

Input-referred noise per sample at each corner, from the noise bench of the same run.

Timing
------

The host drives three non-overlapping phases with a period of 5 us.

=======  =========  =========
Signal   Rises, us  Falls, us
=======  =========  =========
PH1      0.00       2.20
PH1E     0.00       2.15
PH2      2.30       4.90
=======  =========  =========

PH2 is the charge-transfer window of 2.6 us, about 22 time constants of the PH2 loop at ss_hot_high, the slowest corner (1.36 MHz in the model bench), and more at the others.

The output is valid until PH2 falls at the pin. S2 opens with PH2, so the OTA leaves its feedback and the output moves within a few ns after that edge. The host's sampling instant must therefore come no later than the falling edge of PH2 at the pin. A sampler that opens a few ns after it, such as one driven from the same clock through buffers of its own, reads an output that has already moved. No bench of the sign-off reads the output after the sampling edge, so no hold figure is given.

Wake-up
-------

While PD is high the sequencer is in reset, HOLD is high and VALID is low. When PD falls the reference starts from zero bias and reaches 1% of its final current within 0.95 to 1.40 us, and every bias line is within 0.1% of its final value 1.36 to 1.93 us after PD falls. BRDY rises 1.48 to 2.33 us after PD falls, once a copy of the reference current and the supply detector both agree. The sequencer counts two PH1 rising edges after BRDY. At the second, HOLD falls and VALID rises, so the period that starts there gives the first valid sample.

=====================================================  =========  =========  =========  ======  ==============
Parameter                                              Min        Typ        Max        Unit    Source
=====================================================  =========  =========  =========  ======  ==============
Reference start-up to 1%                               0.95       1.14       1.40       us      schematic
BRDY after PD falls                                    1.48       1.55       2.33       us      schematic
Bias lines within 0.1% after PD falls                  1.36       1.55       1.93       us      schematic
PD falling to the first valid sample, worst phase      16.5       16.7       17.9       us      extracted core
Error of the first valid sample                                   0.0001     0.0019     %       extracted core
Supply at which BRDY rises on a 1 ms ramp              1.548      1.565      1.571      V       schematic
Same, 10 mismatch samples at ff_hot and ss_cold        1.540                 1.587      V       schematic
=====================================================  =========  =========  =========  ======  ==============

The wake-up limit is 20 us. The worst phase puts BRDY just after a PH1 edge, so that edge is not counted. A third count would pass 20 us, so the count stays at two.

.. image:: datasheet_wakeup.png

The first wake of the wake-up bench at tt in the same run: PD, BRDY, VALID, PH1 and the differential output at ΔC = +200 fF. The output stays at zero while HOLD is high, and the first transfer after VALID rises is already settled.

With PD low while the supply ramps, BRDY stays low until the supply detector trips, so no sample is flagged valid while the reference is still starting. The detector trips below 1.62 V, though, and on the 1 ms ramp of the bias block and the sequencer VALID first rises at 1.553 to 1.594 V (ten mismatch samples each at ff_hot and ss_cold). From then on the samples taken while the supply still rises are flagged valid and are wrong, by several percent on a ramp of 100 us, because the summing-node common mode follows VDD during PH2 (see Function), so PD must stay high until the supply has settled (see Operating conditions). No bench of the sign-off moves the supply during PH2, so no figure is given for a continuous ramp.

The whole-front-end ramp of the sign-off is a stepped ramp from 1.35 to 1.62 V with PD low, and each of its 13.5 mV steps is taken in PH1, so its figures hold for that stepped ramp alone. Below 1.62 V its conversion is lower than at 1.62 V, by up to 1.07% at ff_hot, and within -2.88% of 2 ΔC VEX / Cf. In each of its 20 runs at ff_hot, 1 to 6 samples flagged valid are more than 0.1% off the settled conversion at their own supply, namely those taken in the period of a supply step and, at -250 fF, the first valid sample. That row of the sign-off is not met (``signoff sim signoff/stelric.toml frontramp --corner ff_hot --samples 10``, extracted core).

Power-down
----------

When PD rises, VALID falls within one gate, and the switch bank passes PD on to its clamps and to the bias block through a chain of gates that is slower. The clamps then hold OUTP and OUTN at VCM, HOLD is high, and the bias block clamps every bias line to its rail and turns the start-up off. No off switch lies between VCM or VEX and a rail, so the power-down current counts the currents of VCM and VEX too. A sample whose sampling edge comes 0.5 to 3 ns after PD rises is never flagged valid.

Layout
------

The OTA core (the OTA with both common-mode loops) is drawn in Magic from the kit's own device generators. Its input pair is a common-centroid quad with dummies, its sources, sinks and cascodes are interleaved, and its CMFB and ICMFB capacitors lie symmetrically about the pair's axis, inside guard rings. VSS shields separate each summing node from its own output and feedback plate, and no capacitance between INP or INN and an output was extracted. The drawn core measures 79,321 um² and passes DRC and LVS in ``signoff run signoff/ota_core.toml``. Only the OTA core is drawn. The bias block, the switch bank and the capacitor arrays of the top level are simulated as schematics with wire-load estimates.

.. image:: ota_core_layout.png

In the flow bench of the same run, the sequencer alone goes through the kit's stock OpenROAD flow in a 50 by 50 um die, with no routing or antenna violation and a worst slack of 0.258 ns (setup) and 0.155 ns (hold) at the slow and fast corners with a 5% derate.
