fogsar design notes
===================

1 Unit capacitor
----------------

The unit capacitor is a 1.5 um by 1.5 um cap_mim_m3_1. The ENOB-yield analysis
(Fredenburg and Flynn, Sections IV and V, with the split array's own terms)
allows a unit sigma of 1.13% for 99% of split arrays to reach 9.0 bits at
-1 dBFS with the noise terms of the ENOB budget, made by
``python3 -m fogsar.enob_yield``. The unit-capacitor bench, run through the
sign-off header so that the combined models are loaded
(``signoff sim signoff/fogsar.toml unitcap --corner tt``, 100 separate
instances a size), gives the figures below.

.. list-table:: Table 1. MIM unit mismatch, tt, combined models
   :header-rows: 1

   * - Size (um)
     - Mean (fF)
     - Sigma (%)
   * - 1.0 by 1.0
     - 2.65
     - 0.44
   * - 1.5 by 1.5
     - 5.45
     - 0.28
   * - 2.0 by 2.0
     - 9.25
     - 0.22

Even the smallest unit is four times better than the analysis needs, so
matching sets no floor. The unit is set by the top-plate parasitic instead,
which must stay within 5% of Ctot (2.79 pF a side).

2 Design failures
-----------------

2.1 Sampler
~~~~~~~~~~~

2.1.1 Bootstrap bottom plate below ground
   At the start of track the bottom plate of Cb fell to -0.35 V, and the
   devices on pgate saw 2.15 V. The gate drew its first charge from the
   floating capacitor before xinbot could conduct. A small NMOS gated by
   sample (xinkick) now lifts the bottom plate from the input.

2.1.2 Top switch drain pushed below ground
   With the series resistor on the drain side of xtop, the fall of pgate
   coupled the high-impedance drain to -0.17 V, giving 2.0 V across xtop. The
   resistor was moved to the source side, where the same coupling lowers Vds.

2.1.3 Gate pull-down cascode
   The cascode xgcas saw 2.2 V. In track its source floats up to only a
   threshold below VDD, and at the sampling edge the pull-down emptied it
   before the gate fell. A PMOS now holds the source at VDD in track, and the
   cascode is ten times wider than the pull-down. Weakening the pull-down alone
   slowed the gate fall and cost 7 dB of SFDR, as third harmonic.

2.1.4 Booster start-up
   On the first edge after reset Cboost is still empty, so boost fell to
   0.1 V while aux was kicked to 2.9 V, leaving 2.5 V across the
   cross-coupled pair. The kick driver was made weak, the precharge diode on
   boost wide and Caux smaller, which brings the first edge down to 1.7 V. At
   ff_hot the first hold then put 2.09 V across the charging switch while Cb
   was still partly charged. A weaker pull-up on kick slows the rise of boost
   and brings this to 1.99 V, which is within the edge overshoot of 2.1.5.

2.1.5 Supply at the device limit (open)
   At ff_hot the supply is 1.98 V, equal to the device limit. Every node that
   sits at VDD and is coupled upward by an edge, and every node at ground that
   is pushed below it, therefore exceeds the limit by the size of the kick.
   With buf_4 and inv_4 driving the clock lines directly, device_v_max read
   2.029 V in the sampler bench and 2.031 V in the startup bench
   (build/run-base-sampler-ff_hot, build/run-base-startup-ff_hot). In the
   sampler bench the largest pair was sample_b against ground, the
   gate-source voltage of xkickbn, xbotrst and xgoff, 35 ps after the clock
   began to rise at 12.1 us. The rising input pushes the inverter's output
   49 mV above VDD through its gate-drain overlap before the output falls.
   In the startup bench it was pgate against cbbot of the positive switch,
   the drain-source voltage of xpgon and xpghold, on the first track after
   reset (2.000 us). The rise of sample lifts pgate to 2.014 V while the fall
   of sample_b pushes cbbot to -30 mV.

   Three attempts were made on the clock lines, each run at ff_hot and tt
   (both benches) and at ss_cold (startup), with the results below. Each
   attempt keeps the one before it.

   1. The drivers were reduced to buf_1 and inv_1, which carry a quarter of
      the gate-drain overlap against the same line load and give slower
      edges.
   2. A 10 kohm poly resistor (res_high_po, 0.35 by 10 um) was placed in
      series with each line. It slows the edges to 0.6 to 0.8 ns (10 to 90%)
      at ff_hot and keeps the drivers' own overshoot off the line.
   3. The resistors were lengthened to 30 kohm (0.35 by 30 um), for edges of
      1.6 to 2.0 ns at ff_hot.

   The figures of each attempt are given in the following table. The runs
   are build/run-NAME-BENCH-CORNER, with NAME as in the first column, and
   the edge times come from the startup runs at ff_hot.

   .. list-table:: Table 2. Clock-line attempts
      :header-rows: 1

      * - Run
        - Sampler device_v_max, ff_hot (V)
        - Startup device_v_max, ff_hot (V)
        - sfdr_db, ff_hot / tt (dB)
        - enable_lag_ns, ff_hot / tt
        - Startup device_v_max, tt / ss_cold (V)
      * - base
        - 2.0287
        - 2.0312
        - 83.6 / 87.3
        - 0.67 / 0.93
        - 1.8653 / 1.9497
      * - a1
        - 2.0044
        - 2.0053
        - 87.2 / 94.8
        - 0.55 / 0.79
        - 1.8542 / 1.9355
      * - a2
        - 1.9991
        - 1.9989
        - 90.9 / 101.2
        - 0.60 / 0.85
        - 1.8471 / 1.9084
      * - a3
        - 1.9903
        - 1.9903
        - 95.0 / 110.3
        - 0.69 / 0.95
        - 1.8254 / 1.8703

   In every startup run the bootstrap capacitors settled in 2 cycles
   (cb_settle_cycles) and boost in at most 4 (settle_cycles). After the first
   attempt the largest pair moved into the switch. After the third it is the
   drain-source voltage of xgoff in the positive switch (gmid against
   ground), at the sampling edge, where sample_b is near 0.37 V. The rise of
   sample_b lifts gmid through the overlap of xgoff and xgpre, and xgpre
   (0.42 um) holds gmid at VDD only weakly. That coupling lies inside
   bootswitch, and the clock lines cannot remove it. A 100 kohm resistor
   still left 1.9835 V in the startup bench (build/run-r100k-startup-ff_hot).

   The third attempt left the row open at 1.990 V. Its slower edges raised
   the held-sample SFDR at every corner and changed no other row at the
   nominal corners. With the original drivers the SFDR read 87.3, 92.7,
   104.2 and 83.6 dB at tt, ss_hot, ss_cold and ff_hot
   (build/run-base-sampler-CORNER). The third attempt gave the figures in the
   following table (runs build/run-a3-BENCH-CORNER), all on the schematic
   pair. It was later found to break the switch with mismatch at ss_cold
   (2.1.6), and the line of sample was made fast again.

   .. list-table:: Table 3. Sampler and startup with 30 kohm clock lines
      :header-rows: 1

      * - Corner
        - Sampler device_v_max (V)
        - Startup device_v_max (V)
        - sfdr_db (dB)
        - enable_lag_ns
        - vgs_boot_min_v (V)
      * - tt
        - 1.8120
        - 1.8254
        - 110.3
        - 0.95
        - 1.600
      * - ss_hot
        - 1.7917
        - 1.7659
        - 109.7
        - 0.96
        - 1.454
      * - ss_cold
        - 1.8910
        - 1.8703
        - 117.3
        - 1.26
        - 1.457
      * - ff_hot
        - 1.9903
        - 1.9903
        - 95.0
        - 0.69
        - 1.742

   The convert bench includes the same drivers and resistors from
   fogsar.spice.

2.1.6 Switch turn-on race behind a slow sample line
   With 30 kohm on both clock lines, two of the ten mismatch samples of the
   sampler bench at ss_cold read 9.1 and 9.9 dB of SFDR, and at the
   ss_cold_lowrc crossing 9.8 and 10.3 dB (build/runs/sampler-ss_cold-mm,
   build/crossings/ss_cold_lowrc). The nominal runs and the CI row at tt
   passed. In the failing samples one switch never booted, and its gate
   crept to 1.5 V over the whole track. At the start of track xpgon must pull
   pgate down to cbbot while cbbot is still near ground. With a 3 ns rise of
   sample, xinkick and xinbot lifted cbbot towards the input first, so xpgon
   was left with about 0.8 V of gate drive, under its threshold with body
   effect at -40 C. The kick of cbtop through the overlap of xtop then
   returned pgate to VDD. With the original buf_4 and inv_4 the same sample
   booted with 1.39 V of Vgs.

   The sample line is now driven by buf_1 directly, so that its rise stays
   well under a nanosecond. The resistor stays on sample_b only, at 10 kohm,
   which still softens the inverter's overshoot. Because the switches open on
   the rise of sample_b while sample now falls earlier, the preamplifier's
   wake-up is timed from sample_b through one more inverter (sample_late).
   Timed from the fast sample, the enable rose 0.58 ns before the gates were
   off at ff_hot. At ss_cold every mismatch sample then booted (boosted Vgs
   at least 1.40 V, SFDR at least 93.2 dB), and the enable lag was 0.60 ns
   at ss_cold and 0.40 ns at ff_hot (build/runs/v2-sampler-ss_cold,
   build/runs/v2-ff_hot). A 30 kohm sample_b line left the lag at 0.30 ns at
   ff_hot. The device voltage at ff_hot is 2.008 V in the sampler bench and
   2.004 V in the startup bench, against 1.994 V with both lines slow, so
   the row stays open (signoff/pending). The drivers, the resistor and the
   wake-up are one subcircuit (analog/sampleclk.spice), which the converter
   and the sampler, startup and zero-crossing benches all instantiate.

2.1.7 Thick-oxide gate pull-down, the fourth attempt (open)
   The device-voltage measure took node pairs against one bound, so it could
   not credit a 5 V device (DR36). It now takes every MOS device of the pair
   and the booster from their schematics, as the benches instantiate them,
   and rates each device's gate-source, gate-drain and drain-source voltage
   against its own rating: 1.98 V for the 1.8 V devices and the 5.5 V gate
   oxide for the g5v0d10v5 devices (fogsar/devices.py, benches/device_pairs.ctl
   and the sampler and startup post scripts). With the measure read per
   device, the 2.006 V of the extracted pair at ff_hot was the booster's kick
   node against ground, the drain-source voltage of xkickn, and gmid read
   2.0016 V. The earlier reading of the largest pair as gmid (2.1.5) was
   made on the schematic pair with the third attempt's clock lines.

   xgoff was made an nfet_g5v0d10v5, w=6 l=0.5 um, which sinks about 0.33 mA
   at ss_cold and 0.8 V, the current of the thin w=1 device. Driven from
   sample_b, its higher threshold was crossed about 0.4 ns later on the slow
   sample_b edge, and the converter's enable lag at ss_cold fell from 0.62 to
   0.19 ns (0.11 to 0.28 ns over the mismatch samples) against 0.25 ns. The
   pair's own configuration read 0.72 ns for the same switch, because it
   simulates the extracted kit cells of the clock path, so only the
   converter's configuration showed the failure. A local inverter of sample
   (xholdn, xholdp) now drives xgoff's gate (node hold). Its pull-up width
   sets the gate fall. At 0.42 um one mismatch sample at ss_cold lifted csrc
   0.315 V over the well of xtop, at 0.8 um the gate fell ahead of csrc and
   put 2.03 V across xtop, and at 1 um xgcas read 1.991 V, so it is 0.55 um.
   The redrawn pair draws xgoff as three fingers in hvi and hvntm, and the
   hold node takes the strip away from the inverters' gate pads, as pgate
   does; next to the pads it was kicked to 2.013 V.

   On the extracted pair (build/runs/thick/sampler_ff_hot and
   build/runs/thick/startup_ff_hot, the converter's configuration at ff_hot)
   the thick xgoff carries 2.087 V in the sampler bench and 2.078 V in the
   startup bench, within its rating.
   The largest voltage of a 1.8 V device is still the kick node, 2.005 V and
   2.006 V, followed by pgate against cbbot (1.994 V, xpgon and xpghold) and
   sample against vdd (1.994 V, xpgup and xholdp), the undershoot of the
   sample line. These are nodes driven rail to rail from a 1.98 V supply, so
   both rows stay open with four recorded attempts. The held-sample SFDR,
   its mismatch rows at tt and ss_cold, the enable lag, the well rows and
   start-up still hold (section 4.1).

2.2 Comparator
~~~~~~~~~~~~~~

2.2.1 Offset from the set-reset stage
   A NAND set-reset stage hung directly on the latch nodes gave 1.27 mV of
   offset with mismatch off. The gate that held a low output loaded its latch
   node more heavily than the other, so the decision leant towards the last
   one. Inverters now drive a NOR set-reset stage, and every latch node sees
   the same load in reset. The offset without mismatch is now below the
   0.04 mV search step.

2.2.2 Gain at ff_hot
   A 20/1 um pair at 14 uA a side gave a gain of 10.6 at tt but 8.2 at ff_hot,
   because the pair sat in moderate inversion and gm/ID falls when hot. The
   pair is now 72/0.4 um, in weak inversion, and the load drop was raised to
   about 0.7 V. The gain at ff_hot is 10.4. The cost is the enabled input
   capacitance, which is mostly the Miller-multiplied overlap of the pair.

2.2.3 Recovery from a saturating decision
   With 95 fF of MIM capacitance and 52 kohm loads, the preamplifier output at
   ss_cold was still -15 mV, 28 ns after the input stepped from -100 mV to
   +0.78 mV, and the decision was wrong. The tail was raised from 30 uA to
   40 uA, the loads cut to 36 kohm and the capacitors to about 60 fF, which
   shortens the output time constant by about a third. The decision is now right,
   but at ss_hot the output is still 4 mV short of its settled value, which is
   0.33 mV at the input.

2.2.4 Tail current read through a metastable set-reset stage
   The testbench read the tail current as the supply current at the operating
   point, and 2 of 30 samples gave 74 uA. The operating point had left the
   idle set-reset stage at its metastable point, where it draws crowbar
   current. The testbench now starts the transient with the stage resolved and
   reads the supply current before the first strobe.

2.2.5 Noise analysis with a restricted save list
   ngspice refused .noise ("no data saved for Noise analysis") after a save
   command had narrowed the saved vectors. The testbench saves every vector
   before .noise and narrows the list again for the search.

2.3 Controller and cosimulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

2.3.1 Clock on the wrong bit
   The first cosimulated controller never left reset. d_cosim maps the first
   node of a vector to its leftmost bit, so a descending [3:0] input put the
   clock on bit 3 and q on bit 0. The wrapper's vectors are now ascending,
   with index 0 on the first node.

2.3.2 Output bits past 31 aliased
   With one 47-bit output vector, sample and the bottom-plate controls
   followed the wrong registers. The d_cosim shim reaches each bit as
   1 << i on a 32-bit int, so bit 40 lands on bit 8. The outputs are now two
   vectors of 19 and 28 bits, listed in one node group of the d_cosim
   instance (a third group would be taken as inouts).

2.3.3 Reset at time zero
   Verilator starts every register at 0 and sees no falling edge on a reset
   that is already low, so the asynchronous reset never fires. The convert
   bench holds rst_n low for four clock cycles, and the clock edges in reset
   apply it.

2.4 Analysis
~~~~~~~~~~~~

2.4.1 Split-array yield with the harmonic as a power
   Symptom: 1000 split-array instances at the unit sigma where the structure
   terms give 99% passed at 94.6%. Cause: the sampler's third harmonic was
   added to X as a fixed power, while it adds to each instance's INL
   coherently. Fix: the structure terms carry the harmonic as a noncentrality,
   after which 98.8% of instances pass against 99.0%.

2.4.2 Paper's array against eq. (29) at -1 dBFS
   Symptom: the paper's array at 2.99% passed at 95.4% against 99.1%.
   Cause: alpha undercounts the INL power of a -1 dBFS tone by 11%, which
   accounts for 1.5 points, the coherent harmonic for 1.3 points and the
   bias of item 3 with the count's own spread for the last point. Fix: the structure terms of the paper's array, which agree with
   its instances within 1 point. Eq. (29) is kept for the paper's own figures.

2.4.3 Quantiser harmonic in the model
   Symptom: instances with no mismatch and the full budget read 9.385 bits
   against 9.396. Cause: the ideal quantiser's own third harmonic adds to the
   sampler's, about 0.05 in X. Fix: none, the bias is left in the model and
   costs about 0.2 points of yield at 99%.

2.4.4 Split-array sigma against the plan's estimate
   The split array's 99% sigma is 1.13% with the coherent harmonic, against
   about 1.7% estimated from a factor of three on 2.99%. The unit choice is
   unchanged, since the chosen unit has about 0.28%.

2.5 Benches
~~~~~~~~~~~

2.5.1 Comparison read as a redirection
   In the convert bench, ``let valid_high = valid_level > 0.9`` wrote
   valid_level to a file named after the right-hand side, so the post script
   saw valid at 1.8 and refused every conversion. The bench compares with
   ``gt``.

2.5.2 Supply missing from the save list
   The first convert run printed no power, because its save list left out
   v(vdd), which the control block reads. The node is saved now.

2.5.3 Remainder scaled by the input gain
   The first residue run turned each last-bit remainder into a fraction of a
   code with the line's gain of 669.7 codes/V, and left 0.13 LSB of residue
   that followed the remainder rather than the input. The remainder is read
   with the preamplifier awake, whose input capacitance shrinks every
   top-plate step to about 0.89 of its size in track. The residue deck now
   reads the step of the last LSB unit across cycle 12 and scales the
   remainder by that step.

2.5.4 Zero-crossing ramps off the sampling instant
   Once the clock lines were slowed (2.1.5), the zero-crossing bench held
   only 2 samples within 0.78 mV of zero at tt, ss_hot and ff_hot and none
   at ss_cold, against the 4 that its coverage row asks
   (build/runs/zero_cross-CORNER). The switches now open 1.0 ns (ff_hot) to
   1.5 ns (ss_cold) after the edge of sample_in, while the ramps crossed zero
   from 2 ns before to 1 ns after it. The crossings were moved to 0.7 to
   1.7 ns after the edge, which gave 8 samples near zero at tt and 6 at
   ss_cold with no MSB error (build/runs/zc2-CORNER). With the faster
   sample_b line of 2.1.6 the switches open 0.4 to 0.8 ns after the edge, and
   the crossings now lie from 0.2 to 0.95 ns, which gives 8 to 10 samples near
   zero at every corner (build/runs/v2-zc4).

2.5.5 Model gain without the input switches
   The first agreement run at tt gave a code error of 2 LSB at -0.7 V and
   0.7 V, and at most 1 LSB elsewhere (build/agreement_tt). The model's array
   run had the comparator on the top plates but not the input switches, so
   its array gain was 0.9601 against 0.9562 from the transistor codes. The
   extracted pair now loads the top plates in hold in that run, which adds
   17 fF a side and gives 0.9545, and the code error is 1 LSB.

2.5.6 Model gain below the transistors' at ff_hot
   At ff_hot the agreement bench read 2 LSB at -0.7 V and 0.7 V, because the
   model's array gain of 0.941 gave 680.1 codes/V against 678.2 from the
   transistor codes. Three steps were taken.

   Hold leakage was ruled out first. The sampler, both arrays and the
   comparator were simulated with a DC input of 0.7 V, and the bottom plates
   were driven to code 986 after the sampling edge, so that the top plates
   sat near balance while the inputs stayed 0.35 V away. The top-plate
   difference moved by under 1 uV in 600 ns at ff_hot. It had fallen by
   1.7 mV (0.24%) within 11 ns of the sampling edge, however, against 1.1 mV
   at tt. That is the charge that the switches inject as they open.

   The model then took a sampler gain from the tone of the sampler deck's
   held samples (0.9973 at ff_hot, 0.9982 at tt). The agreement bench read
   1 LSB at ff_hot (build/runs/agreement_ff_hot).

   The same simulation at twelve inputs showed that the held sample at
   balance is not linear in the input (section 2.5.7). The model now takes
   the held sample at balance from twelve balance runs at the corner, each
   reading the top-plate residue with the comparator awake and scaling it by
   the step of one LSB unit moved late in the conversion. A cubic in the
   input replaces the sampler gain. The agreement bench reads 0 LSB at tt,
   ss_hot and ss_cold and 1 LSB at ff_hot (build/runs/agreement_b_CORNER),
   and the row is met at every corner.

2.5.7 Input charge between sampling and balance
   The balance runs at tt give a held sample of 1.0026 times the input at
   ±50 mV, 1.0009 at ±0.2 V and 0.9991 at ±0.72 V. The fitted cubic lies
   0.23 LSB from its best-fit line over ±0.72 V at tt and 0.32 LSB at ff_hot,
   against the 0.1 LSB that the architecture budgets for the input charge,
   and its fit misses the twelve points by up to 0.10 LSB at tt and 0.13 LSB
   at ff_hot. The likely source is the disabled preamplifier. With its tail
   open, the source node follows the higher gate, so the gate charge taken at
   the sampling edge changes with the sign and size of the input, and it is
   not returned when the pair wakes at balance. At -1 dBFS the cubic gives
   harmonics of -71.1 dBc at tt and -68.4 dBc at ff_hot, and the model's
   record an SFDR of 70.4 dB and 68.3 dB (model bench runs at tt and
   ff_hot before the fix). It moves the model's ENOB at tt from 9.789 to
   9.727 bits and its SNDR at ff_hot to 59.86 dB, under the 60 dB stretch
   row.

   Fix: a minimum pfet (xmoff, 0.42/0.15 um) pulls common to VDD while
   enable is low. Both pair devices are then off whatever the input, and
   only their depletion charge follows it. It draws no current, because the
   tail switch is open at the same time, and when enabled it leaks 12 nA at
   ff_hot, the same into both sides. Common falls back to its operating
   level on the tail in about 3 ns, so the comparator_timing deck's wake
   figure rose from 8.2 to 11.5 ns at tt and from 10.4 to 13.6 ns at
   ss_cold, inside 25 ns, and the first decision 25 ns after enable was
   unchanged. The common-mode kick onto the top plates at wake grew from
   about -10 mV to -19 mV at tt, with its differential part unchanged. The
   balance line fell to 0.005 to 0.016 LSB and the fit miss to 0.001 to
   0.002 LSB at the four corners, and the model's SFDR rose to 83.2 to
   84.2 dB (Table 9 in section 3.6). The hold droop of the pair's own
   configuration fell from 0.008 to 0.019 LSB to 0.0016 to 0.0026 LSB,
   likely because common no longer charges through the pair during hold.
   While disabled, the tail switch xmen now holds VDD from drain to source,
   1.98 V at ff_hot, at the device limit. No bench measures the
   preamplifier's device voltages.

2.5.8 Offset search with a stuck latch
   The offset bench bisected over ±20 mV and never checked its ends. A latch
   stuck one way drove every search to the same end, every mismatch sample
   read the same offset, and the sigma row read zero and passed. The bench
   now first simulates both ends of a ±50 mV span. Only where they decide
   opposite ways does it bisect (12 steps, 0.024 mV) and print offset_mv.
   Otherwise it prints a measure failure and no offset, so that the sigma
   row is not measured and fails. The planted fault latch_stuck wires the
   qb half of the set-reset stage to sp and is caught this way. Three reset
   devices wired wrong in a copy (xr1 with its source on VSS, xr2 with its
   gate on VSS, xr1 with its drain on xp) did not stick the latch but gave
   systematic offsets of -42, -8.6 and -4.5 mV at tt, two mismatch samples
   each, which a sigma over samples does not bound. No row bounds the
   comparator's offset without mismatch yet.

In an ngspice control block, ``meas ... find v(a,b)`` fails, so differences
are formed as vectors with ``let`` first. A variable followed by a dot, as in
``$half.gate``, is read as one variable name, so both switch halves are
written out in full.

The high-resistance poly model card carries isnoisy=0, yet the resistor is
noisy in .noise. A 1 by 130 um resistor with 100 fF gave
197 uV rms against 203 uV for an ideal resistor of the same value (the kit
resistor adds its own capacitance).

2.5.9 Residue inputs printed to a millivolt
   Over ±0.75 V the residue inputs fall on steps of 1.5/34 V, and the
   residue table printed them to three decimals. The residue plot, which
   refits both lines from the table, then disagreed with the printed
   residues by up to 0.33 LSB (half a millivolt at 669 codes/V) and refused
   the table. The inputs are now printed to five decimals, 0.003 LSB.

2.5.10 Sampling edges timed to the simulator's printed digits
   The first trial segment of the record read each sampling edge as an
   absolute time from a measure and passed it on with ``$&``. Both keep
   six or seven digits, about 10 ps at 10 us, which at the sine's steepest
   (2.2 V/us) is 22 uV, or 0.014 LSB, of input. The record deck now times
   each edge from the clock source's own edge nearby and finds the input at
   the edge itself with ``find ... when``. In the record runs every edge lies
   -3.6 to +2.1 ps from its instant at tt and -23.7 to -19.7 ps at ff_hot,
   where the controller's path is faster than the tt delay that the deck
   adds, and each edge's measured lag is passed to the model.

2.5.11 Record stopped by a pending model row
   On the extracted array ``make record`` compared every code and then
   failed, because the model run of the corner exits non-zero when it misses
   a row, here the top-plate parasitic of 2.8.5, and the target counted that
   as a failed record. ``make residue-model`` stopped the same way before its
   comparison. Both targets now print the model run's miss and go on, and the
   comparison itself still fails when the model run left no parameters.

2.6 Switch pair layout
~~~~~~~~~~~~~~~~~~~~~~

2.6.1 Ideal wire loads in the reference schematic
   LVS refused the first drawing before comparing it, because the switch
   schematic still held the estimated wire loads (cgate, cpgate, ccbbot and
   ccbtop) as ideal capacitors. They were removed, and the extracted
   netlist now supplies the wiring.

2.6.2 Contact spacing and metal1 enclosure
   The first drawing gave 108 mcon spacing errors on the tap rails, where the
   mcons had taken the 0.34 um pitch of the licons below them, and 86 strap
   ends with only 0.03 um of metal1 past an mcon. The rail mcons are now on a
   0.36 um pitch, and every strap ends 0.06 um past its last mcon, as m1.5
   asks on two adjacent edges.

2.6.3 Inner probes in a sourced script
   With the layout key set, the startup bench stopped at the first probe of a
   node inside the pair. signoff renames such probes in the deck
   (xpair.xp.gate becomes xpair.xp_gate) but not in
   benches/device_voltages.ctl, which the deck sources. The sampler and
   startup decks now hand the twelve inner nodes to the script as vectors.

2.6.4 pgate kicked above the device limit
   On the first extracted pair the startup bench read 1.996 V from pgate to
   cbbot at tt, against 1.896 V on the schematic. At the start of track the
   rising sample line lifted pgate while the falling sample_b line pulled
   cbbot below ground. The sample track ran beside the pgate track, with
   2.43 fF between them, and the gate straps of xpgon and xpgup ran beside
   their pgate straps. The tracks were reordered so that vin and vdd shield
   gmid and pgate from the clock lines, and pgate was moved to the strip away
   from the gate pad on xpgon, xpgup and xpghold. The sample to pgate coupling
   fell to 0.4 fF.

2.6.5 Input feedthrough onto the held sample
   The sampler bench's hold droop rose from 0.018 LSB on the schematic to
   0.78 LSB at ff_hot. The droop was not leakage, because vinp and topp were
   coupled by 2.25 fF through the interdigitated strips of xmain and their
   straps, which ran side by side up to adjacent tracks. The output was then
   taken out of xmain downwards to a track under the tap rail, and the strips
   of xmain were widened to 0.6 um. That pair still coupled 1.08 fF a side,
   and with the 30 kohm clock lines of 2.1.5 it drooped by 0.30 LSB at tt and
   0.37 LSB at ff_hot (build/signoff-base). Wider strips approach the 0.75 fF
   that the budget allows only slowly (0.95 fF at 0.9 um).

   The feedthrough is now cancelled. Each top plate also takes a copy of
   xmain from the other half's input, held off with its gate on vss
   (xcancelp from vinn to topp, xcanceln from vinp to topn). It couples the
   opposite input onto the top plate as xmain couples its own, so the two
   couplings cancel in the differential held sample. The copy is placed
   between xmain and the centre line, where the inputs cross over onto a vinx
   track in each half, vinp on metal3 and vinn on metal1. A drawn device
   tracks the strip, contact and junction parts of the coupling over process,
   which a metal capacitor would not.

   Drawn as an exact copy, xcancel coupled 1.083 fF against 1.126 fF for
   xmain and left 0.024 LSB at ff_hot (build/signoff-wip). Its width could
   not trim the difference, because at 2.6 um each strip takes an eighth
   contact and the coupling steps from 1.085 fF (2.55 um) to 1.230 fF
   (build/pex-w2.55, build/pex-w2.6). Narrower strips bring its straps closer
   together instead. Strips of 0.55 um gave 1.131 fF (build/pex-sd0.55), and
   the kept 0.56 um gives 1.120 fF against 1.124 fF for xmain
   (build/signoff-pair).

   The longer row raised the device voltage by 0.3 to 0.7 mV at every corner
   (build/signoff-sd056). With vinx below gmid, the gmid and sample_b straps
   ran side by side for one more track pitch (1.05 fF against 0.92 fF), and
   the lengthened boost track took 4.33 fF from the sample track against
   3.60 fF, which kicked the booster's kick node. vinx now sits above gmid.
   Lifting the boost track 0.3 um off the sample track brought the device
   voltage under its former figure at tt and ff_hot, but the boosted Vgs at
   ff_hot fell to 1.680 V, under 0.85 VDD (build/run-lift03-tt,
   build/run-lift03-ff_hot). Part of that came from the cbtop track, which
   starts at the fixed capacitor and so ran 4.4 um further beside sample_b.
   The capacitor and resistor now move right with the row, and the boost
   track is lifted 0.15 um (3.49 fF to sample).
   This gives 1.683 V at ff_hot, against 1.684 V before the fix, and the
   device voltage stays at or below its former figure at every corner but
   ss_hot, where the gate to gmid voltage reads 1.729 V against 1.728 V
   (build/signoff-pair against build/signoff-base, both with the 30 kohm
   clock lines).

   The hold droop is now at most 0.019 LSB, at ff_hot. The cancelling device
   adds 8.6 fF to each top plate at tt and 9.2 fF at ss_hot, of which about
   2 fF is wiring and the rest its source junctions and gate overlap. The pair
   then loads each top plate with at most 18.4 fF, 0.7% of Ctot. These
   figures come from an AC analysis of the extracted pair in hold, with every
   other port at a fixed voltage (build/cap).

   At ff_hot, which sets the pair_sfdr row, the SFDR rose from 97.1 dB to
   97.3 dB. At tt it reads 114.0 dB against 115.4 dB. There the largest
   harmonic is about 1.4 uV, near the simulator's voltage tolerance, and two
   layouts that differed only in the boost track gave 116.0 dB and 114.6 dB
   (build/run-reorder-tt, build/run-lift03-tt).

2.6.6 gmid kicked by the cascode
   xgcas has the same interdigitated strips, between gate and gmid, and with
   the gmid track beside the gate track the rising gate lifted gmid to
   2.05 V at ff_hot. The cascode's strips were widened to 0.6 um and the
   gmid track was moved beside the vin track, which brought the gate to gmid
   coupling from 3.4 fF to 2.0 fF. The gmid peak fell only from 2.051 V to
   2.047 V. With the 30 kohm clock lines of 2.1.5 it was 1.993 V at ff_hot,
   set by the rise of sample_b through xgoff and xgpre (build/signoff-pair).
   With the clock lines of 2.1.6 the largest device voltage of the pair's
   runs was 2.006 V at ff_hot, and with the thick-oxide xgoff of 2.1.7 that
   of a 1.8 V device is 2.005 V, the booster's kick node (Table 13).

2.6.7 Contacts of the narrow hold inverter
   Redrawn with the hold inverter of 2.1.7, the 0.55 um pfet xholdp gave a
   Magic licon.5a error, because its licon column reached the edge of the
   diffusion. Every contact column now stays 0.04 um inside its diffusion,
   which leaves the wider devices' contacts where they were.

2.6.8 Implant of the narrow hold inverter
   The psdm over the vdd-well pfets was drawn for 0.42 um devices, so 5 nm
   of the 0.55 um xholdp diffusion lay under neither implant. The kit's
   KLayout deck has no rule for it and the Magic run did not report it; a
   KLayout check outside the sign-off found it. The psdm now reaches the
   widest device of the row plus 0.125 um, and layout/shapes.py writes a
   GDS only when every diffusion and tap lies under nsdm or psdm
   (tests/test_layout.py).

2.7 Reference switches
~~~~~~~~~~~~~~~~~~~~~~

2.7.1 Kicked plates at ss_cold
   The DAC bench, once it stepped both edges of the largest half, read
   3.49 LSB 25 ns after the rising edge at ss_cold, approaching from above,
   and 0.075 LSB after the falling edge. The stepped plate itself never rose
   above VREF. Its step kicks every plate already on VREF about 0.2 V above
   it (bot7a peaked at 1.000 V), and those plates drain back through their
   low-threshold switches with VREF as the source, so with only
   1.62 - 0.8 V of gate drive. The 4 um switch of the largest half measured
   about 7.5 kohm there, over the 5 kohm budget. Every VREF switch was made
   2.5 times wider (10 um for 128 units, 0.42 um minimum at 4 units and
   below), and its gate pull-down grows with it, so that it still opens
   before the VSS switch closes. The rising edge now settles to 0.036 LSB at
   ss_cold, and the largest overlap of the two gates is 0.22 V at ff_hot.

2.8 Capacitor array layout
~~~~~~~~~~~~~~~~~~~~~~~~~~

2.8.1 Ideal wire loads in the array schematic
   LVS refused the first drawn array before comparing it, because
   analog/cdac.spice still held the estimated top-plate and bottom-plate
   wiring as ideal capacitors (cwtop and cw8a to cw0). They were removed, and
   every bench now takes the array's wiring from its extraction.

2.8.2 Bottom-plate lines seen by the top plate
   Magic's fringe capacitance reaches 8 um (sidehalo 8), so a metal2 line
   under a bottom plate still took 11 aF a row from the top-plate strips
   where it crossed the gap between two rows, and 5 aF a row with a metal2
   shield over the row gaps only (two trial cells, build/try/exp). Against
   5.45 fF a unit, the line of the single LSB unit, eight rows long, would
   have carried about 1.5% of its group. The lines were moved to metal1 under
   a metal2 sheet at VSS that covers the whole array and runs 8.5 um past the
   lowest strip, open only under each unit's own tab. A trial line wholly
   under the sheet took no capacitance to the top plate, and in the drawn
   array the single-unit groups read 258.16 aF of wiring to the top plate,
   the same per unit as the groups of 2, 4 and 8 units to the last digit
   (``signoff extract``, build/extracted/cdac.spice).

2.8.3 Rule errors of the first drawing
   The first drawing gave four kinds of error. The li jogs of two
   neighbouring columns that reach the outer tracks came within 0.15 um; they
   now end at the edge of their mcon, which the kit allows. Magic measures
   the via2 to capm spacing from the via's metal contact, so the via stack
   moved 0.04 um further from the capm. The substrate taps' mcons had taken
   the 0.34 um pitch of their licons, as in 2.6.2, and now use 0.36 um. The
   dummy unit d, whose tab went straight onto the shield, left a stretch of
   the shield wider than 3 um beside its neighbours' holes, where Magic then
   asked 0.28 um at the holes' corners too. It now has the same pad, hole
   and jog as every unit, and its jog drops onto the shield one track away.

2.8.4 Spines beside the outer columns
   With the spines in a 3.2 um gap, 1.4 um from the outer columns' plates,
   the model's SFDR at tt fell from 83.3 dB on the schematic array to 78.1 dB
   (build/runs/drawn/model_tt), with the spur at the third harmonic. The
   sampler's harmonics and the balance cubic were unchanged. The spines
   added about 19 aF to each unit of the two outer columns, so 8a and 8b
   read 0.024% high. With only 8a and 8b set back to their nominal ratio,
   the same model read 82.9 dB, and with only 5a and 5b, 78.1 dB. The gap
   was widened to 5.2 um, 2.4 um from the plates, and the central columns'
   top and bottom rows, which lack the fringe of a strip beyond them, were
   shared between 4a, 4b, 5a and 5b instead of 5a and 5b alone.
   The largest group error fell to 0.031% and the SFDR returned to 83.0 dB
   (build/runs/drawn/model2_tt).

2.8.5 Top-plate parasitic above 5% (open)
   The drawn array reads a top-plate parasitic of 6.1% of Ctot at tt and
   7.6% at ff_hot, preamplifier input and switches included, against the
   5% of the architecture. The schematic already read 6.0% at ff_hot with
   its 40 fF estimate. About 92 fF is the two input switches in hold and the
   disabled preamplifier, and the strips add about 85 fF, most of it the
   fringe of each strip where it crosses the 1.22 um gap between two units,
   which goes to whatever lies below. Three layout attempts were recorded
   (extractions in build/try): strips narrowed from 0.40 to 0.33 um
   (87.2 to 86.5 fF), spines and bar narrowed from 1.0 to 0.4 um (84.5 fF),
   and the shield opened under every strip crossing (85.9 fF, the fringe
   then reached the substrate instead). The gap is set by the 1.34 um that
   Magic asks between a capm and unrelated metal3, so at ff_hot, where Ctot
   is 2.34 pF, 5% leaves 25 fF for wiring beyond the devices. The row stands
   on the pending list with its figures. A larger unit, or a smaller input
   pair at the cost of comparator offset, would meet it, and either changes
   the converter beyond the array.

2.9 Comparator layout
~~~~~~~~~~~~~~~~~~~~~

2.9.1 Ideal wire loads in the comparator schematics
   As with the array (2.8.1), LVS refuses ideal elements, so the estimated
   wiring capacitors of analog/comparator.spice, preamp.spice and latch.spice
   (cwp, cwn, cwq and cwqb, 9 fF a side in all) were removed. The benches
   that keep the comparator's schematic (the pair's configuration) now see
   no wiring on it.

2.9.2 Load resistor length
   The load resistors are drawn as seven series segments each. They were
   first shortened to 14.84 um so that the chain, with a kit contact head of
   about 300 ohm at every segment end, would equal the schematic's single
   111 um resistor. LVS sums the drawn length and compares it within 1%, so
   it failed (103.88 against 111 um). The segments now sum to 111 um
   (15.855 um each), and the drawn load reads about 6% above the schematic,
   which raises the gain by about 5% and slows the wake-up.

2.9.3 Rule errors of the first drawing
   A tap column drawn with its x coordinates reversed gave a psdm too narrow
   for the kit deck and a licon error in Magic. Straps that landed on one
   track closer than a via pitch gave overlapping vias and metal1 spacing
   errors; they now share one metal1 bar and via, and the crossover tracks
   stop 0.2 um short. A sign slip in the finger positions of the quad shorted
   inp to inn, which LVS found.

2.9.4 Offset from the reset pads beside the crossover
   At the crossover of the latch nodes, xn steps over on metal1 and xp on
   metal3. With the strobe pads of the reset pair xr2 and xr4 on the inner
   end of their gate bar, strobe coupled 0.25 fF onto xn and 0.19 fF onto xp,
   and the extracted comparator read 0.23 to 0.27 mV of offset at ff_hot with
   no mismatch. Deleting only those two capacitors from a copy of the netlist
   brought it to -0.04 mV. The pads now sit on the outer end, and the offset
   with no mismatch is -0.085 mV at ff_hot.

2.9.5 Input capacitance
   The first drawing raised the disabled input capacitance from 74.6 fF
   (schematic) to 85.6 fF at tt. Two input tracks crossed the whole gate
   channel and each other's jogs; the two halves of each input now join in
   one crossing on the axis, which took the inp to inn coupling from 1.25 to
   0.47 fF. The quad's strips are contacted to metal1 only over their outer
   1 um, with local interconnect carrying the current along the rest, which
   saves about 1.2 fF. The resistance of that local interconnect is not
   extracted (parasitics "c") and is small beside the source impedance of the
   array. The remaining 8 fF, 82.7 fF at tt, is input wiring to the
   substrate, the common source node and the drains, and it adds to the
   top-plate parasitic of 2.8.5.

3 Corner, mismatch and crossing records
---------------------------------------

3.1 Comparator offset at the extremes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparator offset was run with 30 fixed-seed mismatch samples at the
cold and hot extremes by ``make offset-corners JOBS=2``
(build/offset-corners/C, 2 min 18 s), with the preamplifier of section 2.5.7
and the offset search of section 2.5.8. Every figure meets the 2 mV row.

.. list-table:: Table 4. Comparator offset, 30 mismatch samples
   :header-rows: 1

   * - Corner
     - Offset sigma (mV)
     - Offset range (mV)
     - Preamplifier gain
     - Noise (uV rms, estimate)
   * - ss_cold
     - 1.07
     - -2.48 to 1.53
     - 15.9 to 16.9
     - 68 to 70
   * - ff_hot
     - 1.34
     - -3.26 to 1.84
     - 10.1 to 10.6
     - 125 to 128

At tt the sign-off run of the clean-clone CI run gives 1.14 mV over the same
30 seeds. The wider spread at ff_hot follows the lower gain, which lets more
of the latch offset through. Before the preamplifier's common node was held
at VDD the same seeds gave 1.10 mV (ss_cold), 1.42 mV (ff_hot) and 1.19 mV
(tt). The ranges changed sign, likely because the added device takes its
own mismatch draw and so moves each seed's draws of the other devices.

3.2 Crossings
~~~~~~~~~~~~~

Each block's shortest bench was run once where process, supply and passives
cross, by ``make crossings JOBS=3`` (configuration benches/crossings.toml,
run folders build/crossings/C, beside other runs), with the preamplifier and
reference switches of sections 2.5.7 and 2.7.1 and the extracted array of
section 4.2. The corners
are ss at 1.62 V and -40 C with low resistors and capacitors
(ss_cold_lowrc), ss at 1.62 V and 125 C with low passives (ss_hot_lowrc), ff
at 1.98 V and 125 C with high passives (ff_hot_highrc), and ff_hot with the
supply at 1.62 V (ff_hot_1v62). The comparator and DAC benches gave the
figures below.

.. list-table:: Table 5. Comparator and DAC at the crossings
   :header-rows: 1

   * - Corner
     - Offset sigma (mV)
     - Preamplifier gain
     - Noise (uV rms)
     - Decision (ns)
     - Wake-up (ns)
     - DAC settling error, worse edge (LSB)
   * - ss_cold_lowrc
     - 1.14
     - 12.5 to 13.4
     - 80 to 82
     - 0.50
     - 10.1
     - 0.032
   * - ss_hot_lowrc
     - 1.25
     - 9.72 to 10.19
     - 122 to 125
     - 0.54
     - 9.5
     - 0.005
   * - ff_hot_highrc
     - 1.14
     - 12.9 to 13.5
     - 103 to 105
     - 0.29
     - 13.1
     - 0.003
   * - ff_hot_1v62
     - 1.23
     - 9.96 to 10.44
     - 125 to 128
     - 0.38
     - 8.0
     - 0.005

The offset row (2 mV), the decision budget (0.78 mV within 15 ns), the
wake-up budget (25 ns) and the DAC budget (0.25 LSB in 25 ns, both edges)
hold at every crossing. In the drawn array each unit's bottom plate, line
and pad carry about 2.2 fF to the shield and the substrate (280 fF for the
128 units of bot8a, against the schematic's 14.8 fF estimate), which took
the DAC's settling error at ss_cold_lowrc from 0.006 LSB on the schematic
array to 0.032 LSB. Wake-up is 3 to 4 ns longer than before the
preamplifier's common node was held at VDD, the time that the tail takes to
pull common down from VDD. The preamplifier gain misses its budget of 10 in
some samples at ss_hot_lowrc (lowest 9.72) and ff_hot_1v62 (lowest 9.96),
because the low poly resistance and the low supply both cut the load drop.
The gain budget exists to divide the latch offset, and the offset sigma
there is 1.25 mV against the 1.6 mV budget, so no change was made. Noise
stays within the 150 uV estimate budget.

The startup and sampler benches, with the extracted pair and 10 mismatch
samples of the sampler at each crossing, gave the figures below. Every
figure but the mismatch SFDR is that of the run without mismatch.

.. list-table:: Table 6. Sampler and start-up at the crossings
   :header-rows: 1

   * - Corner
     - SFDR (dB)
     - Mismatch SFDR (dB)
     - Enable lag (ns)
     - Device voltage, sampler / startup (V)
     - Well rise, sampler / startup (V)
     - Settle cycles, boost / Cb
   * - ss_cold_lowrc
     - 95.3
     - 92.5 to 99.2
     - 0.67
     - 1.826 / 1.794
     - 0.231 / 0.234
     - 2 / 2
   * - ss_hot_lowrc
     - 107.0
     - 96.2 to 107.6
     - 0.56
     - 1.717 / 1.696
     - 0.127 / 0.129
     - 2 / 2
   * - ff_hot_highrc
     - 101.8
     - 99.5 to 104.5
     - 0.39
     - 2.007 / 2.002
     - 0.035 / 0.134
     - 4 / 2
   * - ff_hot_1v62
     - 101.3
     - 95.8 to 106.9
     - 0.62
     - 1.645 / 1.646
     - 0.070 / 0.131
     - 2 / 2

Every row holds at the crossings except the device voltage at
ff_hot_highrc, which misses 1.98 V as it does at ff_hot (2.1.5 and 2.1.6).
An earlier run of these benches, with 30 kohm on both clock lines, found two
unbooted switches among the mismatch samples at ss_cold_lowrc (2.1.6). That
case is kept in CI as the project row sampler_mismatch_sfdr_cold, 10 samples
at ss_cold, which read 92.9 to 97.1 dB in the sign-off run of the
clean-clone CI run.

3.3 Mismatch of the sampler and the converter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sampler row on 10 fixed-seed mismatch samples at tt read 99.2 to
107.6 dB in the sign-off run of the clean-clone CI run, against 66 dB. The
convert bench was run with mismatch of the arrays, switches and comparator
for five fixed seeds at tt by ``make convert-mismatch JOBS=3``
(build/runs/convert_mismatch, beside other runs), with the preamplifier and
reference switches of sections 2.5.7 and 2.7.1 and the extracted array of
section 4.2, whose 512 units each draw their own mismatch. No measure failed,
and the figures are given below.

.. list-table:: Table 7. Convert bench with mismatch, tt
   :header-rows: 1

   * - Run
     - Distance from the line (LSB)
     - Gain (codes/V)
     - Offset (code)
     - Power (uW)
   * - nominal
     - 0.45
     - 678.14
     - 511.52
     - 80.0
   * - seed 1
     - 0.39
     - 678.39
     - 511.88
     - 80.7
   * - seed 2
     - 0.39
     - 678.39
     - 511.88
     - 80.0
   * - seed 3
     - 0.44
     - 678.47
     - 511.10
     - 80.4
   * - seed 4
     - 0.49
     - 677.88
     - 511.28
     - 79.7
   * - seed 5
     - 0.46
     - 677.87
     - 511.39
     - 79.9

The worst seed is 0.49 LSB from its line against the 1 LSB typical row.
Gain spreads by 0.60 codes/V and offset by 0.8 of a code. On the schematic
array, with the same seeds, the worst seed read 0.51 LSB and gain spread by
0.11 codes/V.

3.4 Residue run
~~~~~~~~~~~~~~~

The residue run converts 35 inputs from -0.75 V to +0.75 V in equal steps of
44.1 mV on the whole converter at tt, in five decks of seven, and a sixth
deck of seven inputs beyond full scale (``make residue JOBS=2``,
build/runs/residue and build/runs/overrange, about 20 minutes beside other
runs). Each deck reads the code, the top-plate remainder left for the last
decision, and the held difference just before and after the preamplifier
wakes. It was last run with the extracted array, the drawn comparator and
the thick-oxide pull-down of 2.1.7. The figures are given below, with those
of the run before the comparator was drawn (build/runs/residue_before_comparator)
in brackets.

.. list-table:: Table 8. Residue run over ±0.75 V, tt
   :header-rows: 1

   * - Figure
     - Value
   * - Codes, largest distance from their line
     - 0.75 LSB (0.53 LSB)
   * - Codes refined by the last remainder, largest distance
     - 0.062 LSB, 0.062 LSB within ±45 mV (0.062 LSB)
   * - Gain and offset of the line
     - 680.7 codes/V, 511.66 (678.1 codes/V, 511.49)
   * - Held-difference shift as the preamplifier wakes
     - up to 15.1 LSB, -24.3 LSB/V, 4.12 LSB off its line (13.6 LSB, -21.5 LSB/V, 3.80 LSB)
   * - Input range from the line
     - -0.752 V to +0.751 V (±0.754 V)
   * - Codes at -0.85, -0.80 and -0.78 V
     - 0, 0, 0
   * - Codes at +0.78, +0.80 and +0.85 V
     - 1023, 1023, 1023

The refined codes follow the input within 0.062 LSB over the whole range,
although waking the preamplifier moves the held difference by up to 15 LSB
and by 4 LSB off a line, so the awake preamplifier's charge is returned at
balance. The refined codes step by about 0.1 LSB where the input crosses
zero, the transition of the largest halves, and each half of the range has
its own slope. That is the drawn array's group error of section 2.8.4
(8a and 8b 0.012% high, the other groups up to 0.031% low), since on the
schematic array, whose groups hold their ratios exactly, the same run left
0.017 LSB. Inputs beyond full scale give 0 or 1023 with no wrap. The input
range is 1.3% narrower than on the schematic array (±0.764 V), because the
drawn top-plate wiring adds about 47 fF to the parasitic.

The same 35 inputs were converted through the model built from the model
bench at tt (``signoff sim signoff/fogsar.toml model --corner tt``, run
folder build/sheet/model_tt, then ``python3 -m fogsar.residue --model
build/runs/residue build/sheet/model_tt``). Before the comparator was drawn
the model's codes equalled the transistor codes at 33 of the 35 inputs, with
a line of 677.92 codes/V and 511.49, the transistors' own offset. With the
drawn comparator the model's codes are one lower at 10 of the 35 inputs and
equal at the rest. The gains agree (680.67 against 680.70 codes/V), but the
model's line sits at 511.37 and the transistors' at 511.66, and their
refined codes at 512.005, so the converter with the drawn comparator decides
as if its input were 0.3 to 0.6 LSB (0.4 to 0.8 mV) higher than the model
takes it. The offset bench finds only -0.037 mV on the same extraction, with
its inputs held by 50 ohm sources. The likely cause is charge that the drawn
latch returns through the preamplifier onto the floating top plates at each
strobe, unequally on the two sides, which a held input does not show. It was
not traced further, and stands as an open item on the pending list. The
agreement row, at most 1 LSB, still holds at every corner.

3.5 Zero-crossing run
~~~~~~~~~~~~~~~~~~~~~

The zero_cross bench ramps the input through zero at 2.2 mV/ns near the
sampling edge in 20 conversions, and compares the first decision with the
sign of the held sample. It runs in CI at every corner (about 20 s a corner).
The sign-off run (build/signoff/fogsar) found no MSB error at any corner,
with 10 held samples within 0.78 mV of zero at each, and no wrong decision
among those either. The awake preamplifier shifted the held difference by at
most 0.57 mV before the first strobe.

3.6 Converted sample after the preamplifier fix
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench was run at each corner with the preamplifier of section
2.5.7 (``signoff sim signoff/fogsar.toml model --corner C -j 2``, run folders
build/sheet/model_C). Its figures are given below, with the limits of the
project rows.

.. list-table:: Table 9. Model bench after the preamplifier fix
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - Held sample at balance, distance of its cubic from a line (LSB)
     - at most 0.1
     - 0.0148
     - 0.0163
     - 0.0049
     - 0.0133
   * - Balance runs against their own cubic (LSB)
     - at most 0.03
     - 0.0020
     - 0.0008
     - 0.0019
     - 0.0017
   * - SFDR of the converted sample (dB)
     - at least 66, 80 stretch
     - 83.27
     - 84.18
     - 83.24
     - 84.09
   * - SNDR (dB)
     - at least 60, stretch
     - 60.70
     - 60.65
     - 60.81
     - 60.48
   * - ENOB (bits)
     - at least 9.2
     - 9.791
     - 9.782
     - 9.809
     - 9.755

Before the fix the balance line read 0.23 LSB at tt and 0.32 LSB at ff_hot,
the fit miss 0.10 and 0.13 LSB, and the SFDR 70.4 and 68.3 dB. The stretch
SNDR row, 59.86 dB at ff_hot before, is now met at every corner, with
0.48 dB to spare at ff_hot. The balance decks kept their reltol of 1e-4,
because the fit miss is under a tenth of its 0.03 LSB row.

3.7 Transistor record
~~~~~~~~~~~~~~~~~~~~~

``make record`` converts 64 coherent points of a 484.375 kHz sine (31/64 of
1 MS/s) at -1 dBFS of the 1.6 Vpp full scale on the whole converter, with
the extracted pair, the cosimulated controller and 50 ohm sources. It runs
eight segments side by side. Each wakes the converter, drops two conversions
and converts eight points, each segment's sine phased so that its points
fall on the record's time base. The model built by the model bench at the
same corner converts the same points with its noise off, and the codes are
compared one by one. The record was run at tt (``make record
RECORD_CORNERS=tt JOBS=3``, three segments at a time, 217 to 347 s a
segment, 15.1 min in all) and at ff_hot (``make record
RECORD_CORNERS=ff_hot JOBS=8``, 8 min 9 s wall, 57 CPU minutes), run
folders build/runs/record/C. Its figures are given below. SFDR is not read
from 64 points, where an ideal quantiser alone reads 62.5 to 69.3 dB
depending on phase.

.. list-table:: Table 10. Record of 64 points on transistors against the model
   :header-rows: 1

   * - Figure
     - tt
     - ff_hot
   * - SNDR on transistors (dB), ENOB (bits)
     - 61.32, 9.893
     - 60.96, 9.834
   * - SNDR of the model without noise (dB), ENOB (bits)
     - 61.61, 9.942
     - 61.09, 9.855
   * - SNDR of an ideal 10-bit quantiser at the same points (dB)
     - 62.35
     - 62.35
   * - Codes that differ, by 1 LSB
     - 18
     - 18
   * - Codes that differ by more than 1 LSB
     - 0
     - 0
   * - Delay of the transistor codes' tone behind the input (ps)
     - 310
     - 261

Every difference is one code, and at both corners its sign follows the
slope of the input at the point. The transistors sample later than the
falling edge of sample_in that the model takes as the instant, because the
switches open only after sample_b rises (658 ps after that edge at tt, 577 ps
at ff_hot). A sine fitted to the transistor codes lags the input by 310 ps at
tt, and one fitted to the model's codes by 0 ps. With 300 ps of delay added
to the model's sampling instant in a side check at tt, only 2 codes still
differed. The model has no term for this delay. For one tone it shifts only
the phase, so it leaves SNDR unchanged, and the model's SNDR still stands
for the converter's.

3.8 Converter on the drawn array
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the array's layout key in the converter's configuration, every bench
that instantiates cdac simulates its extraction. The figures below compare
the sign-off run of the clean-clone CI run (build/signoff/fogsar) with the
clean-clone CI run before the array was drawn, whose array was the
schematic with 40 fF of estimated top-plate wiring.

.. list-table:: Table 11. Converter figures on the schematic and the extracted array
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - Model ENOB (bits), schematic / extracted
     - 9.791 / 9.786
     - 9.782 / 9.777
     - 9.809 / 9.805
     - 9.755 / 9.744
   * - Model SNDR (dB)
     - 60.70 / 60.67
     - 60.65 / 60.62
     - 60.81 / 60.78
     - 60.48 / 60.42
   * - Model SFDR of the converted sample (dB)
     - 83.3 / 83.0
     - 84.2 / 83.2
     - 83.2 / 82.5
     - 84.1 / 83.1
   * - Array gain
     - 0.9549 / 0.9424
     - 0.9635 / 0.9531
     - 0.9638 / 0.9529
     - 0.9437 / 0.9291
   * - Input range (±V), 0.8 V times the array gain
     - 0.764 / 0.754
     - 0.771 / 0.763
     - 0.771 / 0.762
     - 0.755 / 0.743
   * - Gain of the eight DC inputs (codes/V)
     - 669.1 / 678.1
     - 663.6 / 670.9
     - 663.6 / 670.9
     - 676.4 / 687.7
   * - Offset (code at 0 V)
     - 511.49 / 511.52
     - 511.50 / 511.52
     - 511.50 / 511.52
     - 511.50 / 511.49
   * - Eight DC inputs, largest distance from the line (LSB)
     - 0.42 / 0.45
     - 0.43 / 0.42
     - 0.43 / 0.42
     - 0.43 / 0.35
   * - Model codes against transistor codes (LSB)
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - Largest half settled 25 ns after either edge (LSB)
     - 0.0045 / 0.0045
     - 0.0032 / 0.0038
     - 0.036 / 0.124
     - 0.0051 / 0.0051

No ENOB moved by more than 0.011 bit and no SNDR or SFDR by more than 1 dB.
The largest changes follow from the drawn wiring. The top-plate parasitic
rose from about 131 fF to 178 fF, so the array gain fell by 1.1% to 1.5%, the
range narrowed by as much, and the DC codes spread by as much. The bottom
plates gained about 2.2 fF a unit to the shield and the substrate (section
3.2), so the largest half settles to 0.124 LSB at ss_cold, where the
plates are slowest, against 0.036 LSB on the schematic and 0.25 LSB allowed.
The SFDR figures moved by 0.3 to 1.0 dB, because the group errors of 2.8.4
add their own small spurs to the quantiser's, and the residue run of
section 3.4 shows the step that they leave at the transition of the largest
halves.

The record of section 3.7 was run again with the extracted array at tt
(``make record RECORD_CORNERS=tt JOBS=6``) and at ff_hot (``JOBS=4``), run
folders build/runs/record/C, beside other runs. At tt no code differs from
the model's by more than 1 LSB and 16 differ by one (18 before), the
transistor codes' tone lags the input by 254 ps (310 ps before), and SNDR on
transistors is 60.89 dB against 60.68 dB for the model without noise (61.32
and 61.61 dB before). At ff_hot no code differs by more than 1 LSB and 21
differ by one, and SNDR reads 64.23 dB on transistors against 60.16 dB for
the model (60.96 and 61.09 dB before). The 64-point SNDR is not a
measurement of the converter at this resolution. With the record's own points
and SNDR measure (fogsar.record and fogsar.measure), an ideal quantiser whose
gain is set to the converter's at each corner reads 60.6 to 63.4 dB, and two
gains 0.1% apart read 60.6 and 62.2 dB, because the 64 points fall
differently against the code edges. The change of 3.3 dB at ff_hot therefore
comes from the array gain's fall from 0.944 to 0.929 and from the 21 codes
that differ by one, not from added noise or distortion, which the model's
16384-point record bounds at 60.42 dB SNDR.

4 Layout
--------

4.1 Switch pair
~~~~~~~~~~~~~~~

The pair is drawn by layout/bootswitch_pair.py (``make layout``), which
writes build/gds/bootswitch_pair.gds with klayout.db. One switch is drawn and
mirrored about the pair's centre line, so both switches see the same wiring
and the same capacitor, resistor, boost and clock placement. Each half holds
one row of transistors above a substrate tap rail, with xgpre and xpgup in a
vdd n-well, xtop in its own n-well tied to cbtop, and the thick-oxide xgoff
as three 2 um fingers inside hvi and hvntm. The row starts at the
centre line with xcancel, the feedthrough-cancelling copy of xmain (2.6.5).
Thirteen metal2 tracks, one a net, run above the row, and the 13 by 13 um MIM
and the res_high_po, folded into four 10 um segments, sit above the tracks.
The output track runs under the tap rail. The clock, boost and supply tracks
and the tap rail run across the centre line, and each input crosses it onto
the other half's vinx track, vinp on metal3 and vinn on metal1.

.. figure:: bootswitch_pair.png
   :width: 100%

   Figure 1. The switch pair, drawn from the GDS by ``make picture``

The ports are labelled in the top cell as listed below.

.. list-table:: Table 12. Switch pair ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - vinp, vinn
     - metal2
     - input track of each half
   * - topp, topn
     - metal2
     - output track under the tap rail of each half
   * - sample, sample_b, boost, vdd
     - metal2
     - tracks across the centre line
   * - vss
     - metal1
     - substrate tap rail

The pair's configuration, signoff/bootswitch_pair.toml, holds the one row
pair_sfdr. In the clean-clone CI run (build/signoff/bootswitch_pair) the
redrawn pair, with xgoff thick and its hold inverter (2.1.7), had no DRC
error in the kit's KLayout deck or Magic's rules, matched its schematic in
netgen (43 devices as netgen counts them, 9 ports), and gave 2162 um2 of
area and 187.3 fF of extracted wiring capacitance, against 1867 um2 and
162.6 fF before. Its sampler runs gave the figures below.

.. list-table:: Table 13. Sampler on the extracted pair, build/signoff/bootswitch_pair
   :header-rows: 1

   * - Corner
     - SFDR (dB)
     - 1.8 V devices (V)
     - xgoff (V)
     - Hold droop (LSB)
     - Boosted Vgs (V)
     - Enable lag (ns)
   * - tt
     - 98.8
     - 1.829
     - 1.943
     - 0.0019
     - 1.542
     - 1.25
   * - ss_hot
     - 106.9
     - 1.784
     - 1.751
     - 0.0016
     - 1.400
     - 1.16
   * - ss_cold
     - 94.4
     - 1.874
     - 1.815
     - 0.0015
     - 1.413
     - 1.26
   * - ff_hot
     - 99.6
     - 2.005
     - 2.087
     - 0.0024
     - 1.673
     - 0.94

The SFDR fell from 103.1 and 115.9 dB to 98.8 and 106.9 dB at tt and ss_hot
with the new pull-down, and rose at ff_hot; the cause was not traced, and
every corner stays more than 28 dB over the row. The converter's
configuration gives its own sampler and startup figures in the datasheet,
Table 7.

4.2 Capacitor array
~~~~~~~~~~~~~~~~~~~

One 9-bit array, cdac, is drawn by layout/cdac.py (``make layout``), which
writes build/gds/cdac.gds with klayout.db, and the converter instantiates it
twice. Its 512 units (1.5 um by 1.5 um capm on a metal3 bottom plate) sit in
32 columns and 16 rows at a pitch of 3.0 um by 3.7 um, the least that keeps
every bottom plate 1.34 um from its neighbours' capm with a 0.8 um tab below
each capm for the bottom plate's via. A ring of 100 dummy units, each with
its capm tied through a metal4 island to its own plate and its plate on the
shield at VSS, surrounds the array.

Each unit's image through the array centre belongs to the same group, with
the single units paired as 1a with 1b and the LSB unit with the dummy d, so
every group's centroid is the array centre. The 16 columns of 8a and 8b,
the 8 of 7a and 7b and the 4 of 6a and 6b alternate outwards from the centre
so that the three weights have the same mean distance from it, and a and b
alternate down every column. The four central columns hold 5a down to the
dummy, with the single units on the two middle rows.

The top plate is one net on metal4. A 0.4 um strip runs over each row with a
via on every capm, and the strips meet a spine at each side, in a 5.2 um
gap between the outer columns and the ring, and a bar above the array,
which carries the top label. Each bottom plate drops through a via stack in its tab to an li jog and a
metal1 line, at most six lines a column, which run under the metal2 shield
(2.8.2) and leave the array at the bottom, away from the bar, to one metal2
bus a group. Two substrate taps run under the shield on either side.

.. figure:: cdac.png
   :width: 100%

   Figure 2. One capacitor array, drawn from the GDS by ``make picture``

The ports are labelled in the top cell as listed below.

.. list-table:: Table 14. Array ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - top
     - metal4
     - bar above the array
   * - bot8a to bot1b, bot0
     - metal2
     - bus of each group below the array
   * - vss
     - metal2
     - shield

The array's configuration, signoff/cdac.toml, holds the locked row
cdac_enob and the project row cdac_group_error, and lists the array and the
pair with their layouts, so that its model bench sees both extractions and
takes the preamplifier, latch and booster from their schematics (DR32). The
run ``signoff run signoff/cdac.toml -j 2`` (build/signoff/cdac) found no DRC
error in the kit's KLayout deck or Magic's rules, matched in netgen with the
100 shorted dummies dropped, and gave 9938 um2 of area and 1732 fF of
extracted wiring capacitance, most of it between bottom plates, lines and
the shield. The array measures 115.5 um by 86.0 um with its buses, against
the 80 um by 80 um of the architecture's budget (fogsar architecture,
section 9.2), because the rows need a 3.7 um pitch for the tabs and the
spines a 5.2 um gap. Extraction and the netgen match took a few seconds. The
extracted wiring adds 258 aF to every unit between its two plates (4.7% of
the unit), alike for every group to within the group errors below, and
about 85 fF from the top plate to VSS. The model bench read the figures
below, through the same extraction as the converter's configuration.

.. list-table:: Table 15. Model bench on the extracted array, build/signoff/cdac
   :header-rows: 1

   * - Corner
     - ENOB (bits)
     - SFDR (dB)
     - Ctot (pF)
     - Cp (fF)
     - Cp of Ctot (%)
     - Group error (%)
   * - tt
     - 9.786
     - 83.0
     - 2.920
     - 178.5
     - 6.11
     - 0.031
   * - ss_hot
     - 9.777
     - 83.2
     - 3.609
     - 177.4
     - 4.92
     - 0.025
   * - ss_cold
     - 9.805
     - 82.5
     - 3.609
     - 178.6
     - 4.95
     - 0.025
   * - ff_hot
     - 9.744
     - 83.1
     - 2.336
     - 178.3
     - 7.63
     - 0.038

4.3 Comparator
~~~~~~~~~~~~~~

The preamplifier and the latch are drawn as one cell, comparator, by
layout/comparator.py (``make layout``), which writes build/gds/comparator.gds
with klayout.db. The cell is mirror-symmetric about its vertical axis, with
the p side (midp, xn, qb) on the left. From the bottom it holds the bias
mirror (ten w=2 l=2 fingers with xmb in the middle), the enable switches
(xmsh on the axis, xmen as one finger each side, xmoff in the well of xmsh),
the input pair, the load resistors under the two output capacitors, and the
latch. The input pair is a common-centroid quad of two rows, xm1 over xm2 on
one side and xm2 over xm1 on the other, six w=6 um fingers a half with a
dummy finger at each row end, and the gates of each input meet in one
crossing on the axis. Each load resistor is seven series segments of
15.855 um, interleaved with the other's. The latch rows and the set-reset
stage are mirrored, and the latch nodes and outputs cross at the axis, one
on metal1 and one on metal3. The supplies and the two preamplifier outputs
run up each side on metal3.

.. figure:: comparator.png
   :width: 40%

   Figure 3. The comparator, drawn from the GDS by ``make picture``

The ports are labelled in the top cell as listed below. midp and midn are
labelled as well, because the offset and timing benches probe them.

.. list-table:: Table 16. Comparator ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - inp, inn, ibias, enable
     - metal2
     - cell edges, input and bias tracks
   * - strobe, q, qb
     - metal2
     - latch tracks
   * - midp, midn
     - metal2
     - preamplifier output tracks above the quad
   * - vdd, vss
     - metal1
     - latch well tap and bias tap rail

The comparator's configuration, signoff/comparator.toml, holds the locked
offset row, the same 30 samples at ff_hot, the offset with no mismatch, and
the decision and wake-up times. In the clean-clone CI run
(build/signoff/comparator) the cell had no DRC error in either deck, matched
its schematics in netgen, covered 2193 um2 (31.6 um by 69.4 um) and carried
167.5 fF of extracted wiring, and its offset and timing benches gave the
figures below, all on the extracted cell.

.. list-table:: Table 17. Comparator on its extraction, build/signoff/comparator
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - Offset sigma, 30 mismatch samples (mV)
     - 1.43
     -
     -
     - 1.63
   * - Offset with no mismatch (mV)
     - -0.037
     - -0.012
     - -0.012
     - -0.085
   * - Tail current (uA)
     - 38.0
     - 38.1
     - 37.2
     - 39.4
   * - Preamplifier gain
     - 14.4
     - 13.1
     - 17.2
     - 11.0
   * - Input noise, .noise estimate (uV rms)
     - 84
     - 97
     - 66
     - 115
   * - Disabled input capacitance (fF)
     - 82.7
     - 80.1
     - 81.8
     - 83.4
   * - Decision, 0.78 mV after 100 mV (ns)
     - 0.63
     - 2.04
     - 1.88
     - 0.46
   * - Wake-up after enable (ns)
     - 19.4
     - 22.8
     - 21.3
     - 17.3

Against the schematic with the same seeds, the sigma at tt rose from 1.14 to
1.43 mV. The drawn pair splits each device into twelve fingers, which draw
their mismatch separately, and with another seed (``--seed 2``) the
extracted cell read 0.96 mV against 1.02 mV for the schematic, so the rise
is the draw of 30 samples rather than the drawing. The gain is about 5%
higher than the schematic's, from the longer resistor chain (2.9.2), and the
noise about 9% lower. The wake-up is slower than the schematic's 13.1 ns at
ss_cold, because midp and midn carry about 27 fF of wiring, most of it the
metal3 side lines.

5 Planted faults
----------------

The sampling path's fault is planted in clkboost, which stays a schematic
once the switch pair is drawn. The patch tests/faults/boost_restore_gate.patch
wires the gate of the boost restore device xrboost to boost, its own source,
in place of aux. In hold the device then conducts from boost back to VDD, so
boost is clamped about one threshold above VDD and the charging switches
refill the bootstrap capacitors only slowly. The [[fault]] entry in
signoff/fogsar.toml reruns the startup bench with the patch and expects
booster_startup to fail, which it does at tt, ss_hot and ff_hot. At ss_cold
boost reaches its lower clamped level within 2 cycles, and the capacitors
fail startup_cb_settle instead. The patched copy gave the figures in the
following table (``signoff sim signoff/fogsar.toml startup`` on a patched
copy, build/fault-startup), against 2 to 4 cycles at every corner without
the patch.

.. list-table:: Table 18. Startup bench with the boost restore fault
   :header-rows: 1

   * - Corner
     - settle_cycles (at most 16)
     - cb_settle_cycles (at most 16)
     - boost_settled_v (V)
   * - tt
     - 32
     - 32
     - 2.434
   * - ss_hot
     - 32
     - 32
     - 2.210
   * - ss_cold
     - 2
     - 32
     - 2.360
   * - ff_hot
     - 32
     - 32
     - 2.468

The layout's fault, tests/faults/pair_cbtop_via.patch, leaves out the via2 of
the bootstrap capacitor's top-plate stack in the drawing script, so that the
capacitor's top plate no longer reaches the cbtop track. The pair's
configuration redraws the layout from the patched script and expects LVS to
fail, which it does (build/signoff/bootswitch_pair).

The model's fault is planted in the array's drawing script, since once the
array is drawn every bench reads its extraction and a fault in
analog/cdac.spice reaches only LVS (DR33). The patch
tests/faults/cdac_bus_under_bar.patch draws the bus of the largest group,
bot8a, along the top edge under the top-plate bar instead of below the array,
so its lines leave the shield at the top and the bus runs beneath the bar.
LVS still matches, and the extracted array gains about 1 fF between bot8a and
the top plate. The [[fault]] entry in signoff/fogsar.toml redraws the layout
and expects cdac_group_error to fail. In a faults run of the converter's
configuration (``signoff run signoff/fogsar.toml --only faults -j 2``,
build/runs/faults_check) the row read 0.093% to 0.144% over the corners and
failed at two, against 0.025% to 0.038% without the patch. The earlier fault
of this kind, every group of analog/cdac.spice written with m=k and no mult,
was removed with the array's layout key, because LVS multiplies by m alone
and the model no longer reads the schematic.

The latch's fault is planted in the comparator's drawing script for the
same reason. The patch tests/faults/latch_stuck.patch feeds both set-reset
gates of the latch from the other output on both inputs, as if their gate
lists had been typed with the feedback net twice, so the stage becomes two
cross-coupled inverters with no set input and q keeps its first state. The
same slip is made in analog/latch.spice, so that LVS still matches and the
offset row, not LVS, is the check that meets it. The [[fault]] entry in
signoff/fogsar.toml redraws the layout and expects comparator_offset to fail.
On a patched copy the offset bench at tt printed measure_failures = 1 and no
offset, because both ends of the search span decided low
(``signoff sim signoff/comparator.toml offset --corner tt --samples 0``), and
``signoff run signoff/comparator.toml --only drc,lvs`` passed on the same
copy. The comparator's own configuration carries a slip that LVS meets,
tests/faults/comparator_quad_drains.patch, which gives the quad's upper row
the drain tracks of the lower row, so that each input drives both outputs.

A second slip in the array's script, tests/faults/cdac_lsb_jog.patch, draws the
LSB unit's li jog to the line of the unit above it, so that group gains a
capacitor and bot0 keeps a line and a bus with none. The array's
configuration redraws the layout and expects LVS to fail, which it does
(``signoff run signoff/cdac.toml -j 2``, build/signoff/cdac).

The controller's fault, tests/faults/lsb_wrong_side.patch, drops the LSB unit
in cycle 12 on the side that compared lower. The last decision then repeats
the one before it, so codes ending in binary 10 read one high and codes
ending in 01 read one low. Its [[fault]] entry expects logic_bench to fail,
which it does with 12674 failures (``signoff run signoff/fogsar.toml --only
faults -j 2``, build/faults/faults/lsb_wrong_side). The testbench reported the
wrong plates of cycle 12 as well as the wrong codes. In the faults check of
the clean-clone CI run the four faults of the converter's configuration were
caught: the controller fault by logic_bench (12674 failures), the array
fault by cdac_group_error at two corners (0.093% to 0.144%), the latch fault
by comparator_offset on the redrawn comparator (none of the 30 samples
printed an offset), and the booster fault by booster_startup (32 cycles at
three corners). The array's, the pair's and the comparator's configurations
caught their layout faults by LVS in the same run.

6 Controller
------------

6.1 Testbench and reset test
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The controller's testbench (benches/logic/sar_ctrl_tb.sv) drives q and qb
from an ideal split-capacitor DAC and comparator. The held input and the
plate state are taken when sample falls, and each strobe compares the held
input plus the charge moved by ctlp and ctln since then. Every half cycle is
checked just after its edge and just before the next one against a model of
the outputs: the 16 wake-up cycles, track from the rising edge of cycle 0 to
the falling edge in cycle 3, strobes in the high phase of cycles 4 to 13,
the plate states after every decision, data and valid. The inputs are
codes 0 to 3, 510 to 514 and 1020 to 1023, each at 0.02, 0.5 and 0.98 of its
step, two inputs beyond full scale, and 300 codes from a fixed seed after a
reset in cycle 7 of a conversion, 341 conversions in all. The reset test
(benches/logic/sar_ctrl_reset_tb.sv) starts from unknown registers and
leaves q and qb unknown until the first strobe and again after a second
reset in cycle 9. The results are given below
(``signoff sim signoff/fogsar.toml logic flow --corner tt``, folder
build/signoff/fogsar.sim.logic+flow, under 2 s for the logic bench).

.. list-table:: Table 19. Controller testbench and reset test, Icarus
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - failures
     - 0
     - logic_bench, at most 0
   * - unknown_outputs
     - 0
     - logic_reset, at most 0

Each bench was also run on copies of the controller with one slip each. A
wake-up count of 8, the last strobe left out, track ending half a cycle
early, valid a cycle early, a half b lowered in place of raised and data left
out of the reset gave between 132 and 21893 failures. A decision taken from
q alone passed, because the reference latch always gives complementary
outputs. The strobe enable, sample_rise or data left out of
the reset gave 1, 1 and 10 unknown outputs.

6.2 Flow
~~~~~~~~

The controller goes through the stock OpenROAD flow on sky130_fd_sc_hd at
16 MHz (flow/run_flow.sh, ``make flow``). The flow repairs and reports two
corners, ss at 1.60 V and -40 C and ff at 1.95 V and -40 C. At 1.60 V the
cold slow library gave 0.21 ns less setup slack than the one at 100 C, and
the cold fast library 0.02 ns less hold slack than the one at 100 C. The SDC
derates cells and nets by 5%, early and late. The result has 334 cells. The
routed design has no routing, antenna, slew or capacitance violation, and
its slack with extracted parasitics is given below.
The flow took 2 min 11 s and 2 min 27 s in two runs on two cores, and gave
the same netlist both times.

.. list-table:: Table 20. Routed controller
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - Setup slack (ns)
     - 14.22
     - 15.66
   * - Hold slack (ns)
     - 0.79
     - 0.20

The worst setup path runs from qb, 15 ns after the rising edge, to a plate
register on the falling edge. The worst hold path is a falling-edge register
that feeds itself. The stock flow buffers every output and the q and qb inputs
with a clkdlybuf4s15_1, so the netlist holds 49 delay cells. The routed
netlist is written as a kit-cell subcircuit (flow/sar_ctrl_gates.spice,
generated by flow/gen_spice.py, ``make flow-spice``) with 333 cells and 4323
transistors.

6.3 Controller power on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

6.3.1 Models read without a compatibility mode
   A first hand-made deck of the subcircuit loaded the models with
   ``.lib sky130.lib.spice tt`` and had no .spiceinit, so ngspice ran with no
   compatibility mode. It took about 21 min and 4 GB to set up and then
   stepped at about 2 s a step, so it reached 53 ps in 22 min and was stopped.
   With ``set ngbehavior=hsa``, as the kit's spinit and the sign-off
   .spiceinit set it, the same deck set up in about 1 min and ran 200 ns in
   46 s. The generated netlist was sound: every cell's pins follow the kit's
   subcircuit order and every net has one driver.

6.3.2 Routed controller inside the convert bench
   Under the sign-off header every transistor takes its own model copy, so a
   run of the controller needs about 2.7 GB, and 200 ns took 139 s with the
   sparse solver and 48 s with KLU. Placed beside the cosimulated controller
   in the convert deck, on its own supply with its outputs loaded by the input
   capacitance of the kit cells that each line drives, it advanced about
   1.3 ns a second, which projects to 2.3 h a corner. The run was stopped at
   the 30-minute bench limit. The convert bench runs at every corner, so the
   controller was taken out of it again.

   The controller_power bench (benches/controller_power.sp) instead runs the
   routed controller alone at tt, with the clock and reset buffered as in the
   convert deck, q spelling code 682 so that q toggles at every decision, and
   the same output loads. It measures the supply over conversion 0 and
   checks data and valid against the code. It gave 73.8 uW with no wrong bit
   (626 s on one core), 1.8 times the flow's estimate of about 40 uW. Added
   to the convert bench's 78.8 uW that makes about 152.6 uW at tt against the
   360 uW row. The power row reads convert.power_uw alone, so the
   controller's power is held by its own project row at tt, and a goal holds
   the sum of the two rows to 360 uW (152.6 uW in the sign-off run of the
   clean-clone CI run).

