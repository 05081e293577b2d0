fogsar design review
====================

1 Scope
-------

The plan was reviewed before design work by reviewers who had no part in it
and worked only from the requirements and the plan. They worked concrete cases
through it by hand and reported each fault with its failing case. A second
reading of the plan and the specification added the cases R1 and R2. The plan
was then fixed, and no limit was eased. Findings held by arithmetic until the
run named beside each confirms or refutes them.

2 Findings
----------

Each finding is listed below with its severity, the fix and the test or run
that covers it.

.. list-table:: Table 1. Review findings
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The preamplifier gates sit on the floating top plates, so a steered
       pair's input-dependent gate and Miller charge is converted with the
       sample (1.4 to 1.8 LSB off the line at ±0.1 V).
     - serious
     - Preamplifier disabled in track (tail open, outputs shorted). Track
       ends on the falling edge in cycle 3, half a cycle before the first
       strobe.
     - convert at tt (±0.1 V are among the inputs); the residue run is not
       built yet and is listed as pending
   * - DR2
     - The booster is pumped only by sample and cannot settle within one
       16-cycle conversion, so the first sample is taken with an empty
       bootstrap capacitor.
     - serious
     - Sample is low in reset, then toggles every cycle for 16 cycles before
       the first conversion (R2).
     - startup at every corner; the controller's own bench is not built yet
   * - DR3
     - A 4096-point record of 31/64 visits only 64 phases, so an ideal
       quantiser reads 9.42 to 10.12 bits by phase.
     - serious
     - The model record is 16384 points of 7937 cycles. The sampler keeps
       64 coherent held samples, where nothing is quantised.
     - pytest: ideal 10-bit quantiser at -1 dBFS reads 9.83 ± 0.02 bits for
       eight seeded phases and offsets
   * - DR4
     - The yield rows used the full-scale threshold and divided added noise
       by LSB²/4, and at the kit's sigma they cannot fail.
     - serious
     - One basis: ENOB at -1 dBFS, threshold 4^(N - ENOB_MIN - 1/6.02) - 1,
       added noise over LSB²/12. The planted DAC fault is not built yet.
     - pytest: Fig. 9 example, 4.47% and 2.99% for N = 10 at 9.0 bits, and
       the 1000-instance count against the analytic yield
   * - DR5
     - At ff_hot the boosted gate rises before the top plate has followed a
       moved input, putting 2.2 to 2.5 V across gate and drain.
     - minor
     - Gate rise slowed to 2 to 5 ns by a poly resistor in the bootstrap
       path. Bottom plates are restored at the end of each conversion.
     - sampler prints device_v_max (2.03 V at ff_hot, open, from kit buffer
       overshoot above a 1.98 V rail)
   * - DR6
     - With the first strobe on the edge that ends track, buffer skew lets
       the MSB decision see the input before it is held.
     - minor
     - The DR1 timing, half a cycle between the sampling edge and the first
       strobe.
     - zero-crossing ramp run, not built yet
   * - DR7
     - The model bench repeated the transistor conversions, putting two long
       runs in series on the critical path.
     - minor
     - The model bench holds ENOB, SNDR and yield from block simulations; a
       separate agreement bench holds the code comparison.
     - bench times of the full sign-off run
   * - DR8
     - The preamplifier alone gives about 165 uV rms at ff_hot with 30 fF
       per output.
     - minor
     - About 70 fF of MIM on each output and a gain of 10.4 at ff_hot.
     - offset prints noise_uv (126 uV at ff_hot, estimate)
   * - DR9
     - The stretch SNDR row leaves 0.144 LSB rms for all but quantisation.
     - minor
     - None, the row gates nothing.
     - model bench, not built yet
   * - DR10
     - The unit sigma depends on which kit models are loaded.
     - minor
     - The unit-capacitor bench runs through the sign-off header, which
       loads the combined models.
     - unitcap (0.28% for 1.5 by 1.5 um)
   * - DR11
     - The split array carries about three times the conventional array's
       mismatch power, so the paper's equations overstate its yield.
     - serious
     - The analysis adds the split array's own terms, derived from its half
       groups (3.60 times eq. 29 at -1 dBFS).
     - pytest: split-array instances against the analysis with the split
       terms
   * - R1
     - Enable was the plain inverse of sample, so the preamplifier woke while
       the switch gates were still falling, and its output swing pulled input
       charge through the gate overlap (about 0.55 LSB, following the
       input's sign). The sampler bench kept the preamplifier disabled
       throughout.
     - serious
     - Only the rise of enable is delayed, by two kit delay cells and a NOR,
       so the preamplifier wakes after both switches are off.
     - convert at tt runs the real enable path, and the sampler bench
       times it (enable_lag_ns) while its read-out keeps the comparator
       disabled, listed as pending
   * - R2
     - The start-up row allowed 16 cycles while the first conversion began
       after 8, and the first code after reset was not judged.
     - serious
     - 16 wake-up cycles before the first conversion. The first conversion
       repeats the first input, and its code is part of the line fit.
     - startup and convert
