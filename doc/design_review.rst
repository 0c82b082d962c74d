Design review
=============

The plan was reviewed twice against the specification before design work, by reading and
by working concrete cases through it. Each fault that could be shown is listed below with its
severity, the change made to the design, and the row, test or run that covers it. Rows are
those of the sign-off configuration (the locked rows of the specification and the project's
own rows). No limit was eased for any finding.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ff_hot the MIM corner leaves Cref 12% below the 2 pF sensor, so 0.18 pC of common-mode
       charge moves both summing nodes by about 33 mV in PH2 and the gain by -4.2%.
     - fatal
     - Input common-mode feedback in ota_core holds the summing-node common mode at its PH1E
       value through a pair of 0.4 pF MIM capacitors.
     - Rows conversion_typ, conversion and settling; project row xcm_shift (the conversion
       bench's summing-node shift, within 1 mV); project row stability_icmfb (ICMFB loop,
       at least 60 degrees).
   * - The autozero loop (unity gain into 7.5 pF through S1) crosses 2.9 times higher than
       the charge-transfer loop and is left with 37 to 44 degrees if only PH2 is sized.
     - serious
     - The sizing sweep and the geometric program include the PH1 configuration with S1 as
       transistors and bound its phase margin.
     - Row stability_autozero.
   * - The sleep figure counted the sequencer from d_cosim, which draws no current, and a
       Liberty estimate at 100 C.
     - serious
     - The sleep bench simulates the synthesised sequencer as kit cells on transistors, with
       two flops.
     - Row sleep.
   * - At 1.62 V and 125 C with Cf low, the ±0.46 V swing leaves 0.35 V to each rail for two
       stacked devices whose overdrive the constant-gm bias has raised.
     - serious
     - The ss_hot corner was added to the locked limits, with a headroom budget of 0.15 V per
       stacked device.
     - Rows conversion and settling at ss_hot.
   * - With PD held low while the supply ramps, the sequencer could flag a sample valid while
       the reference is still starting, or with the reference stuck at zero current.
     - serious
     - The bias block gives BRDY, and the sequencer is held in reset while PD is high or BRDY
       is low.
     - Project row wake_cases (the wake-up bench's samples flagged valid with an error over
       0.1%, supply ramp case); planted fault no_startup, which the startup row catches.
   * - A slow supply ramp (1 ms at ss, -40 C) raises a current-only BRDY near 1.1 V, where
       VCM is below the input pair's VGS, and about 60 wrong samples are flagged valid.
     - serious
     - BRDY also needs a supply-level detector, so it stays low until the supply is close to
       its 1.62 V minimum.
     - Project rows brdy_level and valid_level (the ramp bench's supply at which BRDY, and then the
       co-simulated sequencer's VALID, first rise over a 1 ms ramp with PH1 running, at least
       1.45 V); project row wake_cases (supply ramp case).
   * - PD rising about 1 ns before a PH2 falling edge lets the power-down clamps move the
       output before VALID falls.
     - minor
     - VALID is one gate from PD, and the clamps and the bias block take a copy of PD delayed
       by about 9 ns in the switch block.
     - Project row wake_cases (PD rising 0.5 ns and 3 ns before a sampling edge).
   * - In power-down an off switch sat between VCM at the feedback plate and the outputs at
       VSS and leaked 0.3 to 0.5 uA at 125 C.
     - minor
     - In power-down the outputs are clamped to VCM, so no off switch sits between VCM and a
       rail, and the sleep figure counts the VDD, VCM and VEX currents.
     - Row sleep.
   * - With ngspice's default reltol of 1e-3 an output near 1.13 V converges only to about
       1.1 mV, more than the 0.64 mV that 0.1% allows.
     - minor
     - Every simulation runs with reltol of 1e-4, and the settled value comes from a longer
       PH2 in the same run.
     - Rows settling and wake_error; the known-answer tests of the settling measurement
       (tests/test_measure.py).
   * - At ss_hot with dC = ±250 fF the outputs reach 0.36 and 1.24 V, the cascodes lose their
       headroom, the OTA's gain falls from 64.8 dB at zero output to 34 dB, and the conversion
       error reaches -5.0% with a bow of 1.4% of full scale.
     - fatal
     - Every cascode gate is driven by a booster of its own, which holds the sinks at VNS and
       the fold nodes at VPS, two references of the bias block's resistor string. The sizing
       fits and bounds the gain at full scale at ss_hot.
     - Project rows conversion_full_pos and conversion_full_neg (dC = +250 and -250 fF,
       within ±3% at every corner).
   * - Ten mismatch samples at ss_hot put the conversion error between -2.23% and -3.38%,
       because the OTA's gain spreads where its devices are near the edge of saturation.
     - serious
     - The boosted cascodes of the finding above, which give 70 dB at full scale at ss_hot
       in the sizing check.
     - Project rows conversion_mismatch_hot (dC = +200 fF) and conversion_full_mismatch_hot
       (dC = +250 fF), ten fixed-seed samples at ss_hot each.
   * - The supply detector's trip is set by small devices in weak inversion. In ten mismatch
       samples of the 1 ms ramp at ss_hot BRDY rises between 1.415 and 1.581 V in eight and
       never in two.
     - fatal
     - The detector compares a base-emitter voltage with a base-emitter voltage plus a PTAT
       drop, on a divider of the supply, so its trip is a scaled bandgap set by resistor
       ratios and large devices.
     - Project rows brdy_level_mismatch and valid_level_mismatch (ten samples at ff_hot and
       ss_cold, where the trip is lowest and highest, each within 1.5 to 1.6 V and 1.5 to
       1.62 V).
   * - The settling figure reads the output at the sampling edge, which carries the edge's
       feedthrough (about 0.03%), against the end of a longer PH2, which carries leakage
       droop (0.053% at ss_hot), so an output up to 0.18% short reads under 0.1%.
     - serious
     - Both values are read 20 ns before their edge, and the droop is fitted over the end of
       the long PH2, removed, and printed as droop_pct.
     - Row settling; the known-answer test with an edge step and a droop
       (tests/test_measure.py).
   * - The noise estimate took a fixed summing-node capacitance (5 to 10% low), the noise
       bench held PH2 at 1.8 V at every corner, the wake-up error was judged against a
       sample that still drifts, the ICMFB's autozero margin gated nothing, and five
       deliberate changes to the measurement script passed every test.
     - minor
     - The noise gain is measured in the noise run, every phase level follows the corner's
       supply, each wake is judged against the last, settled sample of the run, the ICMFB
       autozero margin has a row, and each surviving change has a test case.
     - Rows noise and wake_error; project row stability_icmfb_autozero (at least 60
       degrees); tests/test_measure.py.
   * - A cascode can read as saturated and still have lost most of its gain. At ss_hot a
       PMOS cascode left 0.158 V has a gm·ro of 8, so a saturation-margin bound leaves a 2.2%
       finite-gain error at full scale.
     - fatal
     - The sizing fits and bounds the small-signal gain at ±full scale at ss_hot (at least
       63 dB), and the boosters keep it there with the cascodes below saturation. The margin
       vds - vdsat at full scale is reported, not bounded.
     - Project rows conversion_full_pos and conversion_full_neg at every corner; the sizing
       summary.
   * - The bias block sets the OTA's voltages with replicas at another current density, and
       the sizing sweep used the nominal 5 uA where ss_hot runs 1.68 times higher.
     - fatal
     - The boosters hold the sinks and fold nodes at resistor drops of the unit current,
       which follow the corner, and the sizing sweep runs on the bias block's own schematic
       at tt and at ss_hot. Startup, ramp and sleep were run again.
     - Project rows conversion_full_pos and conversion_full_neg; rows startup and sleep;
       project rows brdy_level and valid_level.
   * - HOLD falls at the second PH1 rising edge after BRDY, so a third count would pass
       20 us, and a wake-up bench that drops PD 10 ns from a PH1 edge never meets the worst
       phase.
     - serious
     - The count stays at two edges. The wake-up bench times BRDY in the same run and places
       four more PD falls so that BRDY rises 10 ns and 40 ns on either side of a PH1 edge. The
       start-up bench records the six bias lines and finds when the last of them stays within
       0.1% of its final value.
     - Rows wake_time and wake_error; project rows wake_phase_after and wake_phase_before
       (the phase reached, within 40 ns of the edge), brdy_once and bias_settle (the bias lines
       settled within 5 us of BRDY at every corner); the sequencer's bench, whose wake-up sweep
       and edge count run on the model.
   * - BRDY may rise at a supply where full scale no longer fits, and the ramp bench holds
       only the bias block and the sequencer, so it cannot count a wrong sample.
     - serious
     - A whole-front-end ramp from 1.35 to 1.62 V at ±250 fF counts the samples flagged
       valid with an error over 0.1%.
     - Project row ramp_cases (ten samples at ff_hot, where the trip is lowest).
   * - ICM falls to 0.155 V at ss_hot under mismatch, where the ICMFB's output device M5
       has lost its saturation, and device operating points cannot be probed on an extracted
       core.
     - serious
     - No change to the ICMFB. With the boosted OTA the lowest ICM at ss_hot is 0.236 V,
       0.217 V in the worst of ten mismatch samples. ICM's range in PH2 is judged as a figure
       of the conversion bench, which runs on the extracted core too.
     - Project rows icmfb_low (at least 0.19 V, the VDS,sat of M5 at ss_hot with 50 mV to
       spare) and icmfb_high, icmfb_high_ff, icmfb_high_tt and icmfb_high_cold (supply less
       ICM at least the VDS,sat of M6 and MC6 at that corner with 50 mV to spare: 0.53, 0.49,
       0.37 and 0.22 V).
   * - The kit's MIM generator clamps a capacitor over 30 um a side without an error, and a
       bench that probes or holds an inner net of the drawn core lands on a new, floating
       node when extraction has renamed it.
     - minor
     - The ICMFB's 36 um CA is two units of 25.4 um in the schematic. CMC and the ICMFB
       input are labelled in the drawn core's top cell, and the benches reach them as
       xcore.cmc and xcore.xicmfb_inv.
     - LVS of signoff/ota_core.toml; the stability and noise benches on the extracted core.

Third review
------------

The built front end was reviewed a third time by running it as a designer would: operating points at
full scale, each booster loop broken at its gate, the noise device list, the model against planted slips,
the flow's timing arcs and the drawn core. Its findings, and the changes made, are below. Figures are from
``signoff sim signoff/stelric.toml BENCH --samples 0`` at the five corners, on the extracted core, unless a
row names another run.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - The PMOS sources work in triode at every corner. At ss_hot and +250 fF, MP1 and MP2 had
       VSD 0.194 V against a VDS,sat of 0.221 V, and the PMOS boosters made 46% of the output
       noise through them (0.46 fF at ss_hot).
     - serious
     - The PMOS source unit is three times its old W/L (48 um by 2 um) in the bias block and at
       every copy of VBP, the cascodes are twice as wide, each side has one sink unit, and VNS
       and VPS were moved so that the four stacked devices share the margin. The smallest
       VDS - VDS,sat at ±full scale is 47.6 mV for the sources (ff_hot), 52.0 mV for the PMOS
       cascodes, 59.2 mV for the NMOS cascodes and 48.8 mV for the sinks (ss_hot), and at
       least 33.9 mV in ten mismatch samples at ss_hot. The PMOS
       boosters now make 9.4% of the output noise at ss_hot, and the estimate is 0.294 fF at tt
       and 0.357 fF at its worst corner (ss_hot_high).
     - Project rows headroom_source, headroom_pmos_cascode, headroom_nmos_cascode and
       headroom_sink (the operating-point bench, at least 30 mV at every corner) and their
       mismatch twins at ss_hot; project row
       noise_target (at most 0.42 fF at every corner); row noise.
   * - The PMOS booster loops, broken at their cascode gates, had 48.6 to 54.6 degrees.
     - serious
     - 390 fF at each PMOS booster output and 200 fF at each NMOS booster output, and a PMOS
       booster mirror of 4 um by 2 um, whose pole had sat near 10 MHz. The PMOS loops keep 64.3
       to 68.8 degrees at 4.6 to 6.7 MHz, above the autozero loop's crossover at each corner, and
       the NMOS loops 75.6 to 78.1 degrees.
     - Row stability_booster (the stability bench breaks each of the four loops at the gate it
       drives on the extracted core, with the charge-transfer loop closed).
   * - A sensor whose rest capacitance is 12% above 2 pF rails the ICMFB: ICM at 0.017 V and a
       conversion error of -3.14% at ss_hot.
     - serious
     - The sensor's rest capacitance is specified as 1.8 to 2.2 pF a side, and Cicm is twelve
       MIM units of 6.92 um a side (about 1.15 pF) (see the finding on Cicm). With 2.2 pF at
       ss_hot ICM stays above 0.40 V and the conversion error is -0.68% at +200 fF; with 1.8 pF at
       ss_hot_high ICM stays 0.53 V from VDD.
     - Project rows conversion_c0_high, conversion_c0_low, conversion_full_neg_c0_high,
       conversion_full_neg_c0_low and the xcm_shift and ICM rows of each (the conversion bench's
       sensor capacitance as a parameter, at ss_hot, ss_hot_high and ss_cold).
   * - At ss, 125 C with the passives high, ICM rose to 1.375 V, where M6 and MC6 leave
       saturation, and the noise estimate was highest (0.469 fF).
     - moderate
     - The fifth corner ss_hot_high is in the locked limits and every row runs there. ICM now
       stays 0.64 V from VDD there, and the noise estimate is 0.357 fF.
     - Every row at ss_hot_high; project rows icmfb_high_hot_high and the C0 rows.
   * - The whole-front-end ramp judged each sample flagged valid against the settled output at
       1.62 V, so a correct conversion 0.18% lower at 1.58 V was counted as wrong.
     - moderate
     - Each flagged sample is judged against the settled conversion at the supply where it was
       taken: after its 1.62 V hold the ramp bench comes back down its top five steps and holds
       each, and a sample is wrong when it is over 0.1% off that reference or outside ±3% of
       2 ΔC Vex / Cf. Its difference from the conversion at 1.62 V is printed beside it (up to
       -1.07%). The row is still missed under the repaired measurement: samples taken in the
       period of a supply step, and the first valid sample at -250 fF, are 0.11 to 0.47% off the
       conversion at their own supply, so it stands in the pending list with its attempts.
     - Project row ramp_cases.
   * - The model's agreement could not see its OTA: the OTA gain scaled by 0.1, the sign of β
       flipped, the finite-gain term deleted and the gain table mirrored each moved
       gain_match_pct by under 0.5 points.
     - moderate
     - A project row compares the model's conversion error with the transistors' at +200 and
       -250 fF. The characterisation fails when the gain table does not span beyond ±full scale
       or the loop's time constant is not positive, and INL is taken over the magnitude of the
       span. The model now agrees within 0.066 points at every corner. Of the slips, run with
       the OTA before this review, the gain times 0.1 moved the row past its limit at every
       corner and the sign of β at three; the deleted finite-gain term and the mirrored table
       (the table is symmetric) were missed.
     - Project row model_error_match; planted fault model_gain_sign; tests/test_model.py.
   * - The sequencer's asynchronous paths were untimed, because OpenSTA leaves preset and clear
       arcs off, so a slip that takes VALID from HOLD alone passed the flow.
     - moderate
     - The flow enables those arcs, bounds PD and BRDY to HOLD and VALID at 5 ns, and gives HOLD
       and VALID their output budget inside PH1's 2.2 us.
     - Rows flow_violations, flow_setup and flow_hold.
   * - The drawn core's matching is one-dimensional and 90% of its area is channels.
     - moderate
     - Not yet fixed. The compact redraw with a two-dimensional common-centroid pair, unit
       capacitor arrays and a check of the extracted couplings' symmetry stands in the pending
       list. The devices added after this review were placed in the present plan.
     - Pending entry core_redraw.
   * - Cicm of 0.8 pF could not return ±0.344 pC at cap_low with C0 at 2.2 pF.
     - serious
     - Cicm is twelve units a side in the top level and in the stability benches, which lowers
       β to 0.059 to 0.068. The OTA's gain at full scale in the model's block runs is 92.0 to
       99.1 dB, against the 64 dB that this β needs.
     - The C0 rows; rows conversion and noise.
   * - The headroom budget holds only at 1.62 V, while samples are flagged valid from about
       1.54 V.
     - medium
     - The margins are set at ss_hot and 1.62 V, and the low supply was run. At ff_hot and
       1.54 V the stacked devices keep 13.2 to 53.8 mV and full scale converts 2.3 to 2.8% low in
       the first valid samples, while at ss_hot the supply detector holds the front end in
       power-down at 1.54 V. In the ramp runs at ff_hot the samples flagged valid below 1.62 V
       lie within -2.88% of 2 ΔC Vex / Cf, inside ±3%, but they fail ramp_cases on settling
       (finding above).
     - Project row ramp_cases.
   * - With PD low through a 100 us ramp, samples flagged valid are several percent off, as the
       summing-node common mode follows VDD in PH2.
     - serious
     - Datasheet requires PD high until the supply settles.
     - None, since frontramp steps only in PH1.
