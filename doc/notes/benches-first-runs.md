# Slips in the first bench runs

Three benches failed on their first runs for reasons in the benches themselves.

- The noise deck stopped with `unknown parameter` on a source line. Its capacitance step was
  a parameter named `dc`, which the simulator substituted into the `dc` keyword of every
  independent source. The parameter is `dcap` in every bench.
- The first wake-up bench held two macros, and later four, each with a co-simulated
  sequencer. Only one co-simulated sequencer runs in an ngspice process (see the note on the
  single co-simulated instance), so one macro now goes through every wake-up case in turn.
- The second wake of that bench gave too few valid periods before power-down was raised
  again, so its error against a later sample could not be taken. The power-down entry was
  moved ten microseconds later, and the run was lengthened to 120.5 us.
