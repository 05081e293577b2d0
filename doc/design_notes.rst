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
   At ff_hot the supply is 1.98 V, equal to the device limit. The kit
   buffers overshoot their rail by about 50 mV on each edge (sample_b reaches
   2.03 V), and nodes coupled to the clock lines follow, so device_v_max reads
   2.03 V at ff_hot. This cannot be removed inside the sampler.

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

In an ngspice control block, ``meas ... find v(a,b)`` fails, so differences
are formed as vectors with ``let`` first. A variable followed by a dot, as in
``$half.gate``, is read as one variable name, so both switch halves are
written out in full.

The high-resistance poly model card carries isnoisy=0, yet the resistor is
noisy in .noise. A 1 by 130 um resistor with 100 fF gave
197 uV rms against 203 uV for an ideal resistor of the same value (the kit
resistor adds its own capacitance).
