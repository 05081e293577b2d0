fogsar design review
====================

1 Scope
-------

The plan was reviewed before design work by reviewers who had no part in it
and worked only from the requirements and the plan. They worked concrete cases
through it by hand and reported each fault with its failing case. A second
reading of the plan and the specification added the cases R1 and R2. The plan
was then fixed, and no limit was eased. Findings held by arithmetic until the
run named beside each confirms or refutes them. The converter as built, with
every row of the specification, and the plan for the work past the
specification were reviewed in the same way, which gave DR24 to DR36.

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
     - convert at every corner (±0.1 V are among the inputs);
       ``make residue``, 21 inputs of ±0.2 V at tt, within 0.062 LSB of the
       line once refined by the last remainder; model_agreement at every
       corner (0 LSB at tt, ss_hot and ss_cold, 1 LSB at ff_hot, met);
       ``make residue-model``, the 21 residue inputs through the model at
       tt, at most 1 LSB from the transistor codes (2 of 21 differ). The
       remaining input charge is open, section 3
   * - DR2
     - The booster is pumped only by sample and cannot settle within one
       16-cycle conversion, so the first sample is taken with an empty
       bootstrap capacitor.
     - serious
     - Sample is low in reset, then toggles every cycle for 16 cycles before
       the first conversion (R2).
     - startup at every corner; logic_bench checks the 16 wake-up cycles
       of the controller itself (0 failures)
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
       added noise over LSB²/12. Each group's sigma comes from a
       mismatch run of the cdac netlist in the model bench.
     - pytest: Fig. 9 example, 4.47% and 2.99% for N = 10 at 9.0 bits, and
       the 1000-instance count against the analytic yield
   * - DR5
     - At ff_hot the boosted gate rises before the top plate has followed a
       moved input, putting 2.2 to 2.5 V across gate and drain.
     - minor
     - Gate rise slowed to 2 to 5 ns by a poly resistor in the bootstrap
       path. Bottom plates are restored at the end of each conversion.
     - sampler_device_voltage and startup_device_voltage at every corner
       (2.006 V at ff_hot in both, open, see DR15)
   * - DR6
     - With the first strobe on the edge that ends track, buffer skew lets
       the MSB decision see the input before it is held.
     - minor
     - The DR1 timing, half a cycle between the sampling edge and the first
       strobe.
     - zero_crossing_msb and zero_crossing_coverage at every corner in CI
       (no MSB error, 10 samples within 0.78 mV of zero at each)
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
     - model bench prints sndr_db (59.86 to 60.47 dB; missed at ff_hot by
       the held sample at balance, section 3, and printed only)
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
     - sampler_enable_lag at every corner (at least 0.40 ns); convert and
       the residue run convert with the real enable path, and the residue
       run shows that the awake preamplifier's charge moves no code by more
       than 0.062 LSB
   * - R2
     - The start-up row allowed 16 cycles while the first conversion began
       after 8, and the first code after reset was not judged.
     - serious
     - 16 wake-up cycles before the first conversion. The first conversion
       repeats the first input, and its code is part of the line fit.
     - startup and convert
   * - DR12
     - The fixes for R1, R2 and DR5 gated nothing. A wake-up while a switch
       still conducts, or bootstrap capacitors that settle after cycle 16,
       passed CI with every locked row met.
     - serious
     - Project rows in the sign-off configuration on enable_lag_ns,
       cb_settle_cycles, device_v_max (sampler and startup) and
       measure_failures of every bench that prints it.
     - those rows at every corner, and the booster's planted fault, which
       fails booster_startup at three corners
   * - DR13
     - No mismatch run touched the sampler or the whole converter, so pair
       mismatch could break the cancellation of even harmonics unseen.
     - serious
     - A project row of 10 fixed-seed sampler samples at tt, each at least
       66 dB, and a five-seed convert run at tt.
     - sampler_mismatch_sfdr in CI (99.7 dB lowest) and
       sampler_mismatch_sfdr_cold at ss_cold; ``make convert-mismatch``,
       five seeds at 0.87 LSB worst
   * - DR14
     - A failed bit measure in the convert bench kept the previous bit's
       value, so a code could be wrong without an error.
     - minor
     - A sentinel before every measure, failures printed as
       measure_failures, and a row at zero.
     - convert_measure_failures at every corner
   * - DR15
     - The largest device voltage read 2.03 V at ff_hot against 1.98 V,
       from kit-buffer overshoot on the sampling clock.
     - minor
     - Three recorded attempts on the clock lines (buf_1 and inv_1, then 10
       and 30 kohm in series) brought it to 1.99 V. The slow sample line
       then left a switch unbooted with mismatch at ss_cold, so sample is
       fast again and only sample_b keeps 10 kohm (2.006 V). The row stays
       open in signoff/pending with its 1.98 V limit.
     - sampler_device_voltage and startup_device_voltage at every corner
   * - DR16
     - Full scale is about ±0.766 V from a gain of 668 codes per volt,
       4.4% short of 1.6 Vpp, so a user who drives ±0.8 V clips.
     - minor
     - The measured input range and the overrange codes are stated in the
       README.
     - convert gain at every corner; ``make residue`` overrange inputs
       (range ±0.761 V, codes 0 and 1023 beyond it)
   * - DR17
     - The convert bench took 723 s a corner on a second machine, and the
       agreement bench and the planted faults add to the critical path.
     - minor
     - Faults aim at the startup, model and logic benches, and the
       agreement bench runs beside convert. The bench times are read from
       the run folders and reported in the README.
     - bench times read from the run folders, given in the README
   * - DR18
     - The startup bench drives sample from its own copy of the 16 wake-up
       cycles, so a controller with its wake-up count cut would pass.
     - minor
     - The controller's own bench checks the 16 wake-up cycles.
     - logic_bench (0 failures; a copy with a wake-up count of 8 failed it)
   * - DR19
     - A planted fault on one DAC group moves no model figure at the kit's
       unit sigma.
     - serious
     - The fault writes every group with m=k and no mult.
     - the cdac_group_mult fault failed model_yield at every corner (90 to
       96% against 99%) until the array was drawn; it was then replaced by
       the layout fault of DR33, which fails cdac_group_error
   * - DR20
     - The extracted pair is flat, and probes through the sampler parent
       (xs.xpair.xp.gate) are not rewritten, so the sampler and startup
       runs would stop.
     - serious
     - The sampler and startup decks place the pair and the booster at
       their top level with the wire loads of sampler.spice.
     - sampler and startup at every corner in ``signoff run
       signoff/fogsar.toml``, with the layout key set
   * - DR21
     - In a configuration of kind analog a listed cell without a layout
       fails, and an unlisted one is an unknown subcircuit.
     - serious
     - The sampler deck includes the schematics of the undrawn blocks, and
       the pair's own configuration lists only the drawn pair.
     - ``signoff run signoff/bootswitch_pair.toml``
   * - DR22
     - A sampler fault planted in the bootswitch schematic changes no
       simulated device once the pair is extracted.
     - serious
     - The circuit fault is planted in the clock booster or the enable
       path, and the layout fault in the layout script.
     - the faults check of both configurations (booster fault caught by
       booster_startup, layout fault by LVS)
   * - DR23
     - model_yield_agreement is met at 0.000 pp whatever the analysis does,
       because at the kit's sigma every instance passes.
     - serious
     - The model bench also prints the gap at the group sigmas scaled to
       99% analytic yield, held to 1 pp by a project row.
     - model_yield_agreement_scaled at every corner (0.1 to 0.6 pp, met).
       The expected 4.4 pp miss did not appear, because the simulated
       harmonics (-68.4 to -72.5 dBc, from the held sample at balance) lie
       below the budget's -66 dBc, so the harmonic taken as a power moves
       the bound less; the pytest case with the budgeted harmonic stays a
       listed miss
   * - DR24
     - With enable low the tail is open and common floats, so the pair
       device with the higher gate keeps a channel and the charge that the
       top plates trap depends on the input. The held sample at balance lay
       0.23 LSB (tt) and 0.32 LSB (ff_hot) from its line, and the model's
       SFDR of the converted sample was 68.3 dB at ff_hot.
     - serious
     - A minimum pfet pulls common to VDD while enable is low, so both
       devices are off (design notes, section 2.5.7).
     - balance_line, model_sfdr and model_sfdr_stretch at every corner
       (0.005 to 0.016 LSB, SFDR 82.5 to 83.2 dB, sign-off run of the
       clean-clone CI run); the residue run over ±0.75 V (design notes,
       section 3.4)
   * - DR25
     - The sampler row reads the held sample with the comparator disabled,
       so it never sees the converted-sample error, and the documents said
       that the preamplifier's charge is not converted.
     - serious
     - The README and datasheet give the model's SFDR of the converted
       sample beside the held-sample SFDR, each with what limits it.
     - reading of the README and the datasheet against the sign-off run
   * - DR26
     - The offset bench never checked the ends of its ±20 mV search, so a
       latch stuck one way read the same offset in every sample and a sigma
       of zero.
     - serious
     - Both ends of a ±50 mV span must decide opposite ways before the
       search, or the bench prints a measure failure and no offset.
     - the latch_stuck fault, caught by comparator_offset in the faults
       check; offset_measure_failures at every corner
   * - DR27
     - The controller's power was printed by its own bench but bounded by
       no row or goal.
     - serious
     - Row controller_power_uw at tt and the goal power_with_controller_uw,
       the sum of the two power rows, at most 360 uW.
     - controller_power_uw and the goal in the sign-off run (73.8 uW, sum
       153.8 uW at tt)
   * - DR28
     - The DAC bench stepped only the falling edge of the largest half, and
       no row read its error. Stepped both ways, the rising edge read
       3.49 LSB at ss_cold, because plates already on VREF are kicked above
       it and drain back with only VDD - VREF of gate drive.
     - serious
     - The bench steps both edges and prints the worse. The VREF switches
       are 2.5 times wider (design notes, section 2.7.1).
     - dac_settling at every corner (0.124 LSB at worst, ss_cold, with
       the extracted array)
   * - DR29
     - xtop's n-well rides on cbtop, and the magnitude-only device-voltage
       measure would not flag gate or csrc rising above it.
     - to be confirmed by a run; the run shows a rise of up to 0.264 V at
       ss_cold, under the 0.3 V bound and far from junction conduction
     - device_pairs.ctl prints the largest rise of gate and csrc above
       cbtop.
     - sampler_well_forward and startup_well_forward at every corner on the
       extracted pair (0.264 V at worst, ss_cold, met)
   * - DR30
     - The sampler and startup benches read 2.006 V at ff_hot against
       1.98 V after three attempts on the clock lines.
     - serious
     - A fourth attempt that changes the circuit where the voltage appears.
       xgoff is now a thick-oxide device driven by a local inverter of
       sample, and carries 2.087 V against its 5.5 V rating.
     - open: the largest voltage of a 1.8 V device is 2.005 V (sampler) and
       2.006 V (startup) at ff_hot, the booster's kick node, with pgate and
       the sample line 14 mV over the supply behind it; both rows stand on
       the pending list with four recorded attempts (design notes, section
       2.1.7)
   * - DR31
     - The residue run covered only ±0.2 V, where the cubic of DR24 is
       smallest.
     - minor
     - The residue run sweeps ±0.75 V in 35 inputs.
     - ``make residue`` and ``make residue-model`` at tt (design notes,
       section 3.4)
   * - DR32
     - A configuration of the drawn array alone cannot run the model bench,
       whose decks need the undrawn blocks.
     - serious
     - The model bench includes the schematic of every subcircuit missing
       from the sign-off netlist.
     - ``signoff sim signoff/cdac.toml model --corner tt`` on the schematic
       array gave array_gain 0.95486, equal to fogsar.toml's to all five
       digits (build/runs/cfg); cdac.toml then signs off the drawn array
   * - DR33
     - A fault planted in a schematic reaches no simulation once its block
       is extracted (the cdac_group_mult fault once the array is drawn, the
       latch_stuck fault once the comparator is).
     - serious
     - Faults move to the layout script or to a source that the extracted
       view still reads when the block gets its layout key.
     - the array's fault is now a slip in layout/cdac.py (the bot8a bus
       under the top-plate bar), caught by cdac_group_error, and a second
       slip there (the LSB unit's jog to its neighbour's line) is caught by
       LVS; the latch fault is a slip in layout/comparator.py (both
       set-reset gates fed from the other output), carried into the
       schematic so that LVS matches, and comparator_offset catches it
   * - DR34
     - The balance runs' cubic missed its own twelve points by 0.10 LSB (tt)
       and 0.13 LSB (ff_hot), so a 0.1 LSB line figure could not be
       resolved.
     - serious
     - A row holds the fit's own miss to 0.03 LSB. With DR24 fixed it is
       0.001 to 0.002 LSB at reltol 1e-4, so the decks kept their tolerance.
     - balance_fit at every corner (0.002 LSB at worst)
   * - DR35
     - A 64-point record cannot judge SFDR (an ideal quantiser reads 62.5 to
       69.3 dB there), 64 conversions in one run take 34 to 36 minutes, and
       CI with three configurations in a row would take 32 to 37 minutes.
     - serious
     - The transistor record is compared code by code with the model and
       only its SNDR is quoted, and it runs in segments side by side.
     - ``make record`` at tt and ff_hot (datasheet, section 8, no code
       more than 1 LSB from the model); ``make test`` runs the four
       configurations side by side, and the clean-clone CI run took
       27 min 16 s on 8 cores with the comparator's configuration added
   * - DR36
     - The device-voltage measure takes node pairs against one bound, so a
       thick-oxide device on the stressed pair cannot be credited.
     - serious
     - The measure takes each device's terminals against its own rating.
     - fogsar/devices.py with its known-answer tests (a thin pull-down at
       2.006 V fails, a thick one passes); on the extracted pair the 2.006 V
       proved to be the booster's kick node, not gmid

3 Open items
------------

DR30 is open. Its two device-voltage rows stand on the pending list with
four recorded attempts and their best figure, because the nodes that exceed
1.98 V at ff_hot are driven rail to rail from a supply at that same value.
The drawn array's top-plate parasitic row stands on the pending list too
(design notes, sections 2.8.5 and 2.9.5), because the switches and the
preamplifier input already take most of the 5% at ff_hot.
A shift of the converter's codes against the model, 0.29 LSB at tt, came
with the drawn comparator and is open on the pending list as well (design
notes, section 3.4).
