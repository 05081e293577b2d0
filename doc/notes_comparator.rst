Comparator design notes
=======================

1. Design
---------

The comparator is a resistively loaded NMOS preamplifier followed by a
StrongARM latch and a NOR set-reset stage. The preamplifier pair (72/0.4 um a
side) runs in weak inversion on a 40 uA tail mirrored from the 10 uA bias, with
36 kohm high-resistance poly loads and about 70 fF of MIM capacitance on each
output. Inverters isolate the latch nodes from the set-reset stage.

The figures below were simulated with the offset testbench, schematic, one
nominal run a corner unless stated.

======================================  ======  =======  =======  =======
Quantity                                tt      ss_cold  ss_hot   ff_hot
======================================  ======  =======  =======  =======
Gain                                    13.7    16.5     12.5     10.4
Tail current (uA)                       38.1    37.3     38.2     39.5
Input-referred noise (uV rms, estimate) 90      69       103      126
Input capacitance, disabled (fF)        76      75       78       82
Input capacitance, enabled (fF)         394     440      363      340
======================================  ======  =======  =======  =======

The offset sigma is 1.19 mV over 30 mismatch samples at tt, with a mean of
0.16 mV.

The comparator timing testbench gives the following figures. The decision time
is taken from the strobe to q or qb, for 0.78 mV after a 100 mV decision of the
opposite sign. The wake-up time is taken from enable to 90% of the settled
output difference for 0.78 mV.

======================================  ======  =======  =======  =======
Quantity                                tt      ss_cold  ss_hot   ff_hot
======================================  ======  =======  =======  =======
Decision time (ns)                      0.34    0.76     0.88     0.26
Wake-up time (ns)                       8.2     10.4     9.9      5.3
Output before the strobe (mV)           9.8     9.9      5.7      8.0
Settled output (mV)                     10.7    12.9     9.8      8.1
======================================  ======  =======  =======  =======

2. Design failures
------------------

2.1 Offset from the set-reset stage
   A NAND set-reset stage hung directly on the latch nodes gave 1.27 mV of
   offset with mismatch off. The gate that held a low output loaded its latch
   node more heavily than the other, so the decision leant towards the last
   one. Inverters now drive a NOR set-reset stage, and every latch node sees
   the same load in reset. The offset without mismatch is now below the
   0.04 mV search step.

2.2 Gain at ff_hot
   A 20/1 um pair at 14 uA a side gave a gain of 10.6 at tt but 8.2 at ff_hot,
   because the pair sat in moderate inversion and gm/ID falls when hot. The
   pair is now 72/0.4 um, in weak inversion, and the load drop was raised to
   about 0.7 V. The gain at ff_hot is 10.4. The cost is the enabled input
   capacitance, which is mostly the Miller-multiplied overlap of the pair.

2.3 Recovery from a saturating decision
   With 95 fF of MIM capacitance and 52 kohm loads, the preamplifier output at
   ss_cold was still -15 mV, 28 ns after the input stepped from -100 mV to
   +0.78 mV, and the decision was wrong. The tail was raised from 30 uA to
   40 uA, the loads cut to 36 kohm and the capacitors to about 60 fF, which
   shortens the output time constant by about a third. The decision is now right,
   but at ss_hot the output is still 4 mV short of its settled value, which is
   0.33 mV at the input.

2.4 Tail current read through a metastable set-reset stage
   The testbench read the tail current as the supply current at the operating
   point, and 2 of 30 samples gave 74 uA. The operating point had left the
   idle set-reset stage at its metastable point, where it draws crowbar
   current. The testbench now starts the transient with the stage resolved and
   reads the supply current before the first strobe.

2.5 Noise analysis with a restricted save list
   ngspice refused .noise ("no data saved for Noise analysis") after a save
   command had narrowed the saved vectors. The testbench saves every vector
   before .noise and narrows the list again for the search.

3. Kit notes
------------

The high-resistance poly model card carries isnoisy=0, yet the resistor is
noisy in .noise. A 1 by 130 um resistor with 100 fF gave
197 uV rms against 203 uV for an ideal resistor of the same value (the kit
resistor adds its own capacitance).
