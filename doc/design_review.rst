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
