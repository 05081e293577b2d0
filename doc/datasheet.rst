fogsar datasheet
================

10-bit, 1 MS/s differential SAR ADC on SKY130

1 Description
-------------

fogsar is a 10-bit, 1 MS/s fully differential successive-approximation ADC
for the general-purpose analog input of a low-power mixed-signal SoC on
SKY130, built on the kit's 1.8 V devices and MIM capacitors. A pair of
gate-boosted bootstrapped switches samples the input onto the top plates of
two 9-bit binary MIM arrays of 512 units each. The first decision is taken on
the raw sample, and the nine that follow switch bottom plates between the
0.8 V reference and ground with split-capacitor, constant-common-mode
switching, so the comparator input stays at the sampled common mode. A
resistively loaded preamplifier drives a StrongARM latch. The preamplifier is
disabled while the input is tracked, with its source node held at VDD, so
that both input devices are off and their gate charge does not follow the
input. The held sample at balance then lies within 0.017 LSB of a line at
every corner (section 8). A synchronous SystemVerilog controller, clocked at
16 MHz, runs 16 cycles per conversion.

The unit capacitor (1.5 um by 1.5 um cap_mim_m3_1, about 5.4 fF) was chosen
with the Fredenburg-Flynn ENOB-yield analysis, extended to the split array,
and is set by the top-plate parasitic rather than by matching (section 6).
The switch pair, the capacitor array and the comparator are drawn, and every
bench simulates their extracted layouts. Every other analog block is a
hand-written ngspice subcircuit on the kit's devices, and the controller runs
beside them through d_cosim and Verilator.

The blocks of the converter are listed below.

.. list-table:: Table 1. Blocks
   :header-rows: 1

   * - Block
     - Function
     - View in the runs
   * - bootswitch_pair
     - two bootstrapped NMOS switches with their bootstrap capacitors, drawn
       mirror-symmetric
     - extracted layout
   * - clkboost
     - charge pump that lifts boost from VDD in track to 2 VDD in hold
     - schematic
   * - cdac
     - one 9-bit split array, 256 to 2 units in halves, one LSB unit and one
       dummy unit, drawn common-centroid in a ring of dummies
     - extracted layout
   * - refsw
     - seventeen break-before-make bottom-plate switches of one side
     - schematic
   * - comparator
     - the preamplifier (NMOS pair with poly-resistor loads, tail mirrored
       from the 10 uA bias, outputs shorted while disabled) and the
       StrongARM latch with a set-reset stage that holds the decision, drawn
       as one cell
     - extracted layout
   * - sar_ctrl
     - synchronous controller
     - SystemVerilog in d_cosim, behind kit-cell buffers

2 Ports
-------

The analog core (analog/fogsar.spice) has the following ports.

.. list-table:: Table 2. Analog core ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vinp, vinn
     - in
     - differential input, 1.6 Vpp full scale, 0.9 V common mode
   * - vref
     - in
     - 0.8 V reference, its current counted in power
   * - ibias
     - in
     - 10 uA bias current
   * - sample_in, strobe_in
     - in
     - controller outputs, buffered by kit cells
   * - ctlp*_in, ctln*_in
     - in
     - 17 bottom-plate controls a side, buffered by kit cells
   * - q_out, qb_out
     - out
     - comparator decision to the controller
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

The controller (rtl/sar_ctrl.sv) has the following ports.

.. list-table:: Table 3. Controller ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 16 MHz conversion clock
   * - rst_n
     - in
     - asynchronous reset, active low
   * - q, qb
     - in
     - comparator decision
   * - sample
     - out
     - high in track, low in hold
   * - strobe
     - out
     - latch strobe, the clock's high phase in cycles 4 to 13
   * - ctlp[16:0], ctln[16:0]
     - out
     - bottom-plate controls of the positive and negative arrays
   * - data[9:0]
     - out
     - conversion result, offset binary
   * - valid
     - out
     - high for one cycle with a new result

3 Operating conditions and timing
---------------------------------

The converter is specified over the conditions below.

.. list-table:: Table 4. Operating conditions
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply
     - 1.62 to 1.98 V, one supply
   * - Temperature
     - -40 to 125 C
   * - Input
     - 1.6 Vpp differential full scale, 0.9 V common mode, 50 ohm source a side
   * - Reference
     - 0.8 V through 50 ohm
   * - Bias
     - 10 uA into ibias
   * - Clock
     - 16 MHz, 100 ps edges
   * - Reset
     - rst_n low while the supply ramps

The corners of every run are given in the next table. Resistors and
capacitors are high at ss and low at ff.

.. list-table:: Table 5. Corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
   * - tt
     - tt
     - 1.80
     - 27
   * - ss_hot
     - ss
     - 1.62
     - 125
   * - ss_cold
     - ss
     - 1.62
     - -40
   * - ff_hot
     - ff
     - 1.98
     - 125

Each conversion takes 16 clock cycles, counted from the rising edge of cycle
0, as listed below.

.. list-table:: Table 6. Conversion timing
   :header-rows: 1

   * - Cycle
     - Event
   * - 0 to 3
     - Track, from the rising edge of cycle 0 to the falling edge in cycle 3
       (219 ns). The bottom plates return to their initial state.
   * - 3, second half
     - Hold. The preamplifier is enabled two kit delay cells after sample
       falls, once both switches are off, and the held sample settles.
   * - 4 to 13
     - Ten decisions. Strobe follows the clock's high phase, the decision is
       registered on the falling edge, and the DAC settles in the low phase
       (31 ns).
   * - 14
     - The result is registered on data[9:0].
   * - 15
     - Valid is high.

After rst_n rises, the controller toggles sample every cycle for 16 cycles
before the first conversion, so that the booster and the bootstrap
capacitors are charged when the first sample is taken. The first code after
reset therefore repeats the input of the second conversion in the convert
runs.

4 Performance
-------------

4.1 Specification rows
~~~~~~~~~~~~~~~~~~~~~~

The rows of the specification that have been run are given below. Each limit
is the specification's. The figures come from the sign-off run of the
clean-clone CI run recorded in the README, section 2 (Results), unless the
last column names another run. They were read for this datasheet and not
rerun, apart from the runs of section 4.3, which repeat some of them. The
switch pair, the capacitor array and the comparator are their extracted
layouts in every run that instantiates them, and every other analog block is
its schematic.

.. list-table:: Table 7. Specification rows on transistors
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - View, run
   * - Held-sample SFDR, 484.4 kHz at -1 dBFS (dB)
     - at least 66
     - 98.5
     - 107.8
     - 94.5
     - 100.0
     - extracted pair, array and comparator
   * - Same, the pair's own configuration (dB)
     - at least 66
     - 98.8
     - 106.9
     - 94.4
     - 99.6
     - extracted pair and array, schematic comparator, ``signoff run signoff/bootswitch_pair.toml``
   * - Held-sample SFDR, 10 mismatch samples, worst (dB)
     - at least 66
     - 97.4
     -
     - 92.5
     -
     - extracted pair, array and comparator
   * - Comparator offset sigma, 30 mismatch samples (mV)
     - at most 2
     - 1.43
     -
     -
     - 1.63
     - extracted comparator, ff_hot in the comparator's configuration
   * - Eight DC inputs, largest distance from the best-fit line (LSB)
     - at most 1 at tt, 2 at every corner
     - 0.59
     - 0.35
     - 0.35
     - 0.00
     - whole converter, extracted pair, array and comparator, controller cosimulated
   * - Same, five mismatch seeds, worst (LSB)
     - at most 1 at tt
     - 0.49
     -
     -
     -
     - ``make convert-mismatch``, schematic comparator
   * - Power at 1 MS/s, reference and bias included (uW)
     - at most 360 at tt
     - 81.0
     - 74.9
     - 71.4
     - 99.7
     - analog blocks and kit buffers
   * - Same with the routed controller (uW)
     - at most 360 at tt
     - 154.8
     -
     -
     -
     - goal power_with_controller_uw, the row above and the controller_power
       bench's 73.8 uW
   * - Cycles from the release of reset until boost settles
     - at most 16
     - 2
     - 2
     - 2
     - 4
     - startup, extracted pair
   * - Largest device voltage, sampler and startup benches (V)
     - at most 1.98
     - 1.830
     - 1.787
     - 1.875
     - 2.006
     - extracted pair, 1.8 V devices, unmet at ff_hot
   * - Same, the 5 V pull-down xgoff (V)
     - at most 5.5 (project rows)
     - 1.94
     - 1.75
     - 1.81
     - 2.09
     - extracted pair, its gate-oxide rating

Each device is rated on its own gate-source, gate-drain and drain-source
voltages against its own rating, 1.98 V for a 1.8 V device and 5.5 V for
the thick-oxide xgoff. The 1.8 V devices are unmet at ff_hot by 25 mV in the
sampler bench and by 26 mV in the startup bench, at the booster's kick node.
The supply there equals the device limit, so any node at VDD that a clock
edge couples upward exceeds it. Three recorded attempts on the clock lines
brought the figure to 1.994 V at best, and a fourth, which made xgoff a
thick-oxide device, moved gmid's 2.087 V onto a 5 V device but left the kick
node and the pgate and sample nodes over the limit. The rows stand as unmet
on the pending list. The design notes, sections 2.1.5 and 2.1.7, hold the
attempts.

The power row covers the analog transistors, the kit-cell buffers and the
reference and bias currents. The controller runs in d_cosim in that bench, so
its power is measured apart. The routed controller on kit-cell transistors
draws 73.8 uW at tt over one conversion in its own bench (controller_power,
section 8), held by a project row, and a goal holds the sum of the two rows,
154.8 uW at tt, to the 360 uW of the power row.

4.2 Converter figures
~~~~~~~~~~~~~~~~~~~~~

The same runs print the figures below, which the specification reports
without a limit. Offset and gain are untrimmed.

.. list-table:: Table 8. Reported figures
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - View, run
   * - Gain (codes per volt)
     - 680.8
     - 672.3
     - 672.3
     - 690.0
     - convert
   * - Offset (code at 0 V)
     - 511.51
     - 511.52
     - 511.52
     - 512.00
     - convert
   * - Hold droop over 750 ns (LSB)
     - 0.0018
     - 0.0015
     - 0.0015
     - 0.0024
     - sampler, extracted pair, array and comparator
   * - Preamplifier enable after both switch gates are off (ns)
     - 0.78
     - 0.65
     - 0.77
     - 0.63
     - sampler
   * - Comparator input noise (uV rms, estimate from .noise)
     - 84
     - 97
     - 66
     - 115
     - extracted comparator, offset bench
   * - Largest half settled 25 ns after either edge (LSB)
     - 0.0045
     - 0.0038
     - 0.124
     - 0.0051
     - dac, extracted array, project row at most 0.25
   * - Largest rise of gate or csrc above the well of xtop (V)
     - 0.152
     - 0.127
     - 0.259
     - 0.012
     - sampler, extracted pair, project row at most 0.3

The comparator noise is an estimate. ngspice has no periodic noise analysis
and its devices are silent in transient, so the figure is the input-referred
noise of the extracted comparator from .noise with the preamplifier enabled
and the latch in reset. It is 84 uV at tt and 115 uV at ff_hot, against 90
and 126 uV on the schematic, because the drawn load resistors are about 6%
longer and raise the gain (design notes, section 2.9.2).

At tt the input range is -0.752 V to +0.751 V, 6% short of the 1.6 Vpp
full scale, because the top-plate parasitic and the enabled preamplifier's
input capacitance shrink the DAC steps against the sampled charge. The range
comes from the line of the residue run (section 4.3), and inputs of ±0.78,
±0.80 and ±0.85 V gave codes 0 and 1023 with no wrap. The model bench's
array gain gives the range at the other corners: ±0.761 V at ss_hot and
ss_cold and ±0.741 V at ff_hot.

4.3 Runs made for this datasheet
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The following runs were made for this datasheet, with the extracted switch
pair, capacitor array and comparator where the bench uses them, except the
record, which was made before the comparator was drawn. Each wrote the run
folder given, from which the plots of sections 5 and 8 are drawn.

.. list-table:: Table 9. Datasheet runs
   :header-rows: 1

   * - Run
     - Command
     - Figures printed
   * - build/sheet/sampler_ss_cold
     - ``signoff sim signoff/fogsar.toml sampler --corner ss_cold --samples 0 -j 1 --out build/sheet/sampler_ss_cold``
     - SFDR 94.51 dB, 1.8 V devices at most 1.875 V, xgoff 1.813 V, well
       rise 0.259 V, hold droop 0.0015 LSB, enable lag 0.77 ns, boosted Vgs
       at least 1.413 V, every row met
   * - build/sheet/convert_tt
     - ``signoff sim signoff/fogsar.toml convert --corner tt -j 1 --out build/sheet/convert_tt``
     - largest distance from the line 0.588 LSB, gain 680.81 codes/V, offset
       511.51, power 81.03 uW, no measure failure
   * - build/sheet/unitcap_tt
     - ``signoff sim signoff/fogsar.toml unitcap --corner tt -j 1 --out build/sheet/unitcap_tt``
     - unit sigma 0.436%, 0.281% and 0.216% at 1.0, 1.5 and 2.0 um, 100
       instances a size, the same as the run before the array was drawn,
       since the bench simulates kit instances alone
   * - build/runs/residue, build/runs/overrange
     - ``make residue JOBS=2``
     - 35 inputs from -0.75 V to +0.75 V at tt, codes within 0.750 LSB of
       their line, 0.062 LSB once refined by the last remainder, gain
       680.70 codes/V, offset 511.66, range -0.7517 V to +0.7512 V, no wrap
       beyond full scale, no measure failure
   * - build/sheet/yield
     - ``python3 doc/plots/yield_curve.py build/sheet/yield``
     - analytic split-array yield and 1000-instance counts, Table 11, the
       same figures as before, since the analysis did not change
   * - build/sheet/model_C, for each corner C
     - ``signoff sim signoff/fogsar.toml model --corner C -j 2 --out build/sheet/model_C``
     - the figures of Table 13, equal to the sign-off run's, and the
       model's -1 dBFS record at ff_hot for Figure 8
   * - build/sheet/model_tt with build/runs/residue
     - ``python3 -m fogsar.residue --model build/runs/residue build/sheet/model_tt``
     - the 35 residue inputs through the model at tt, 25 codes equal to
       the transistor codes and 10 one code lower, the model's line 0.29 LSB
       below the transistors' (design notes, section 3.4)
   * - build/runs/record/tt, build/runs/record/ff_hot
     - ``make record RECORD_CORNERS=C``
     - the 64-point record on transistors against the model, Table 14

The residue run took about 16 minutes on three cores, beside other
simulations on the same machine. The sampler run left out its 10 mismatch samples
(``--samples 0``).

5 Characteristics
-----------------

The held-sample spectrum at ss_cold, the corner with the lowest SFDR, is
shown in Figure 1. The 64 held differential samples of a 484.4 kHz tone at
-1 dBFS were taken 20 ns after each sampling edge, with the cdac and the
disabled comparator as load. The largest spur is the third harmonic, aliased
to 453 kHz and 94.5 dB below the carrier. The other bins lie near the
simulator's tolerance and are not a noise measurement.

.. figure:: held_spectrum.png
   :width: 100%

   Figure 1. Held-sample spectrum at ss_cold, extracted pair, array and
   comparator, from
   build/sheet/sampler_ss_cold by ``make plots``

The eight DC inputs of the convert bench at tt are shown against their
best-fit line in Figure 2. The first conversion after reset repeats the
-0.7 V input, so nine codes are fitted and two points coincide at -0.7 V.

.. figure:: dc_codes.png
   :width: 100%

   Figure 2. Eight DC inputs at tt, whole converter on transistors, from
   build/sheet/convert_tt by ``make plots``

The residue run converts 35 inputs over the whole range of ±0.75 V, and is
shown in Figure 3. Each deck also reads the top-plate remainder left for the
last decision, which refines the code to a fraction of an LSB. The refined
codes follow the line within 0.062 LSB, so the 0.75 LSB of the plain codes
is their quantisation, not a bend of the held sample. The refined codes step
by about 0.1 LSB where the input crosses zero, the transition of the largest
halves, from the group errors of the drawn array (0.012% high on 8a and 8b).
Waking the preamplifier moves the held difference by up to 15.1 LSB in this
run, and the refined codes show that this charge is returned at balance.

.. figure:: residue_codes.png
   :width: 100%

   Figure 3. Residue run at tt, whole converter on transistors, from
   build/runs/residue by ``make plots``

6 Matching and yield
--------------------

The split array's yield at 9.0 bits ENOB against the unit-capacitor sigma is
shown in Figure 4. The curve is the analytic yield from the convolved CDF of
the split array's structure terms, with the sampler's third harmonic carried
coherently and the other noise terms of the ENOB budget added to the mismatch
power. The points are counts of 1000 seeded behavioural instances (seed 12,
16384 points, 7937 cycles, -1 dBFS), from ``fogsar.enob_yield``. The kit's
unit sigma is marked from the unit-capacitor run at tt.

.. figure:: yield_sigma.png
   :width: 100%

   Figure 4. Split-array yield against unit sigma, from build/sheet/yield and
   build/sheet/unitcap_tt by ``make plots``

The ENOB budget used as the noise terms is given below, as rms error at
-1 dBFS and 484.4 kHz.

.. list-table:: Table 10. ENOB budget
   :header-rows: 1

   * - Term
     - Error (LSB rms)
   * - Quantisation
     - 0.289
   * - Sampler harmonics (THD -66 dBc)
     - 0.22
   * - Comparator noise
     - 0.10
   * - Settling and reference
     - 0.10
   * - kT/C
     - 0.035
   * - Capacitor mismatch, split array at the chosen unit
     - 0.03
   * - Root sum
     - 0.39, or 9.4 bits

The analytic yield and the instance counts of the yield run are listed below.

.. list-table:: Table 11. Split-array yield at 9.0 bits, build/sheet/yield
   :header-rows: 1

   * - Unit sigma (%)
     - Analytic (%)
     - 1000 instances (%)
   * - 0.50
     - 100.00
     - 100.0
   * - 0.80
     - 99.97
     - 99.9
   * - 1.00
     - 99.63
     - 99.3
   * - 1.13
     - 99.03
     - 98.8
   * - 1.30
     - 97.64
     - 97.6
   * - 1.50
     - 95.18
     - 94.8

The counts lie within 0.4 points of the analytic yield at every sigma. The
analysis allows 1.13% for 99% yield, and the chosen unit measures 0.281%, so
matching sets no floor on the unit. These are figures of the analysis with
budgeted noise terms. They are not the model rows of section 8, which take
their noise, offset and gain from block simulations at each corner.

7 Layout
--------

Three blocks are drawn by klayout.db scripts, and Magic extracts each for
every bench that instantiates it. Each has a sign-off configuration of its
own, and the clean-clone CI run gave SIGNOFF PASS for all three, with the
figures below.

.. list-table:: Table 12. Drawn blocks, from the CI run's build/signoff/CELL
   :header-rows: 1

   * - Block
     - Area (um²)
     - Extracted wiring (fF)
     - Rows of its own configuration
     - Picture
   * - bootswitch_pair
     - 2162
     - 187.3
     - pair_sfdr at every corner (locked)
     - Figure 5
   * - cdac
     - 9938
     - 1732
     - cdac_enob (locked) and cdac_group_error at every corner
     - Figure 6
   * - comparator
     - 2193
     - 167.5
     - offset sigma at tt (locked) and ff_hot, offset with no mismatch,
       decision and wake-up times at every corner
     - Figure 7

The bootstrapped switch pair (layout/bootswitch_pair.py) is two mirror-image
switches about a common centre line, shown in Figure 5. Its pull-down xgoff is
a thick-oxide device inside hvi, driven by a local inverter of sample. The
sign-off run of the pair's own configuration (build/signoff/bootswitch_pair)
found no DRC error in the kit's KLayout deck or in Magic, and netgen matched
the schematic (43 devices as netgen counts them, 9 ports). The pair covers
2162 um² and carries 187.3 fF of extracted wiring.

.. figure:: bootswitch_pair.png
   :width: 100%

   Figure 5. The switch pair, drawn from the GDS by ``make picture``

The capacitor array (layout/cdac.py), shown in Figure 6, holds one 9-bit
array of 512 units in 32 columns and 16 rows, common-centroid about the
array centre with the halves a and b of each group interleaved, inside a
ring of 100 dummy units at VSS. The converter instantiates it twice. The top
plate is one metal4 net of row strips, two spines and a bar above the array,
and the bottom-plate lines run on metal1 under a metal2 shield at VSS and
leave at the bottom, away from the bar. The sign-off run of the array's own
configuration (build/signoff/cdac) found no DRC error in either deck, and
netgen matched the 513 units of the schematic with the 100 shorted dummies
dropped. The array covers 9938 um² (115.5 um by 86.0 um, buses included) and
carries 1732 fF of extracted wiring, most of it between bottom plates, lines
and the shield. Every unit gains 258 aF between its plates from the wiring
(4.7% of the unit, alike for every group), the top plate gains about 85 fF
to VSS, and the largest group error against its nominal ratio is 0.025% to
0.038% over the corners. With the switches and the preamplifier input, the
top-plate parasitic is 6.1% of Ctot at tt and 7.6% at ff_hot against the 5%
of its project row, which stands unmet on the pending list (design notes,
section 2.8.5). The design notes, section 4.2, give the placement and the
figures of each corner.

.. figure:: cdac.png
   :width: 100%

   Figure 6. One capacitor array, drawn from the GDS by ``make picture``

The comparator (layout/comparator.py), shown in Figure 7, holds the
preamplifier and the latch in one cell that is mirror-symmetric about its
vertical axis. The input pair is a common-centroid quad of two rows with a
dummy finger at each row end, the two load resistors are seven interleaved
segments each, and the latch and its output capacitors are mirrored. Every
port and the two preamplifier outputs (midp, midn) are labelled in the top
cell. The sign-off run of its configuration (build/signoff/comparator) found
no DRC error in either deck, and netgen matched its schematics. It covers
2193 um² (31.6 um by 69.4 um) and carries 167.5 fF of extracted wiring. On
its extraction the offset sigma over 30 mismatch samples is 1.43 mV at tt and
1.63 mV at ff_hot (rows at most 2 mV), the offset with no mismatch is
-0.037, -0.012, -0.012 and -0.085 mV at tt, ss_hot, ss_cold and ff_hot (row
within ±0.3 mV), a 0.78 mV decision after 100 mV of the other sign takes at
most 2.04 ns (row 15 ns), and the preamplifier wakes within 22.8 ns of enable
(row 25 ns). Its disabled input capacitance is 82.7 fF at tt, 8 fF over the
schematic's, which adds to the top-plate parasitic. The design notes,
sections 2.9 and 4.3, give the floorplan and the faults met.

.. figure:: comparator.png
   :width: 40%

   Figure 7. The comparator, drawn from the GDS by ``make picture``

8 Model and controller
---------------------

The behavioural model (fogsar/model.py) takes every parameter from block
simulations that its bench makes at the corner: the array's gain and group
capacitances with the extracted pair and the comparator in place, each half
group's sigma from eight seeds of sixteen cdac copies, the comparator's offset
and its .noise estimate, the held-sample harmonics of the sampler deck, and
the held sample at balance. Twelve balance runs sample a DC input from
-0.72 V to +0.72 V with the sampler, both arrays and the waking comparator,
drive the bottom plates to the code next to balance, and read the top-plate
residue. A cubic fitted to them carries the charge injected at the sampling
edge and the preamplifier's input charge between sampling and balance. The
model and agreement figures below come from the model and agreement benches
of the sign-off run in the clean-clone CI run (``bash .ci/run``, its
build/signoff/fogsar), which runs both at every corner.

.. list-table:: Table 13. Model and agreement, at each corner
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - ENOB at 484.4 kHz, -1 dBFS (bits)
     - at least 9.2
     - 9.790
     - 9.781
     - 9.806
     - 9.754
   * - SNDR at 484.4 kHz, -1 dBFS (dB, stretch)
     - at least 60
     - 60.70
     - 60.64
     - 60.79
     - 60.48
   * - SFDR of the converted sample, same tone (dB)
     - at least 66, 80 stretch (project rows)
     - 83.13
     - 83.10
     - 82.42
     - 81.58
   * - Yield, 1000 instances at 9.0 bits (%)
     - at least 99
     - 100
     - 100
     - 100
     - 100
   * - Analytic yield against the count (pp)
     - at most 1
     - 0
     - 0
     - 0
     - 0
   * - Same, group sigmas scaled to 99% analytic (pp)
     - at most 1 (project row)
     - 0
     - 0
     - 0
     - 0.3
   * - Model codes against transistor codes (LSB)
     - at most 1
     - 1
     - 0
     - 0
     - 1
   * - Held sample at balance, cubic's largest distance from a line over
       ±0.72 V (LSB)
     - at most 0.1 (project row)
     - 0.0115
     - 0.0147
     - 0.0036
     - 0.0153
   * - Balance runs against their own cubic (LSB)
     - at most 0.03 (project row)
     - 0.0043
     - 0.0002
     - 0.0026
     - 0.0007
   * - Top-plate parasitic against Ctot, switches and preamplifier input
       included (%)
     - at most 5 (project row, unmet at every corner)
     - 6.39
     - 5.14
     - 5.17
     - 7.98
   * - Largest group error against its nominal ratio (%)
     - at most 0.1 (project row)
     - 0.031
     - 0.025
     - 0.025
     - 0.038

The model's codes of the eight DC inputs equal the transistor codes at
ss_hot and ss_cold and lie within one code at tt (one of nine) and ff_hot
(seven of nine, the model one lower), within the row's 1 LSB. The array's
two rows are read from the extracted array, and the top-plate parasitic,
with the drawn comparator's input, stands unmet on the pending list
(section 7). With the disabled preamplifier's source node held at VDD, the
held sample at balance lies within 0.016 LSB of a line, and the cubic fitted
to the twelve balance runs misses them by at most 0.005 LSB. The SFDR of the
converted sample is then near that of the quantiser. An ideal 10-bit
quantiser reads 82.3 to 82.6 dB on the same 16384-point record, and the
model reads 81.6 dB at ff_hot, while the sampler's own harmonics lie 28 to
42 dB below the budgeted -66 dBc. The held-sample SFDR of Table 7 (94.5 dB at
worst) judges the sampler alone, 20 ns after the
sampling edge, and cannot see the charge between sampling and balance, which
this table covers.

.. figure:: model_spectrum.png
   :width: 100%

   Figure 8. Model output spectrum at ff_hot, the corner with the lowest
   ENOB, from build/sheet/model_ff_hot by ``make plots``

A record on transistors checks the model code by code. ``make record``
converts 64 coherent points of a 484.375 kHz sine at -1 dBFS on the whole
converter (extracted pair and array, schematic comparator, cosimulated
controller, 50 ohm sources) in eight segments that run side by side. It was
recorded before the comparator was drawn and xgoff was made thick, and has
not been rerun since, because it takes about 35 minutes of eight cores a
corner. Each wakes the converter and drops two
conversions before its own eight points. The model of the same corner
converts the same points with its noise off. SFDR is not read from 64
points, where an ideal quantiser alone reads 62.5 to 69.3 dB depending on
phase. The comparison is given below and shown in Figure 9.

.. list-table:: Table 14. Record of 64 points on transistors against the model
   :header-rows: 1

   * - Figure
     - tt
     - ff_hot
   * - SNDR on transistors (dB)
     - 60.89
     - 64.23
   * - ENOB on transistors (bits)
     - 9.823
     - 10.377
   * - SNDR of the model without noise (dB)
     - 60.68
     - 60.16
   * - ENOB of the model without noise (bits)
     - 9.788
     - 9.701
   * - SNDR of an ideal 10-bit quantiser at the same points (dB)
     - 62.35
     - 62.35
   * - Codes that differ by 1 LSB
     - 16
     - 21
   * - Codes that differ by more than 1 LSB
     - 0
     - 0
   * - Run
     - build/runs/record/tt
     - build/runs/record/ff_hot

No code differs by more than 1 LSB. The differences of one code follow the
slope of the input, because the transistors sample about 300 ps after the
edge that the model takes as the sampling instant (design notes, section
3.7). That delay shifts only the tone's phase. SNDR read from 64 points is
coarse, because the points fall against the code edges differently as the
gain moves. An ideal quantiser on the same points reads 60.6 to 63.4 dB at
the gains of the four corners, and 1.6 dB apart for two gains 0.1% apart, so
the transistors' 64.2 dB at ff_hot against the model's 60.2 dB says no more
than that 21 codes differ by one (design notes, section 3.8).

.. figure:: record_tt.png
   :width: 100%

   Figure 9. Record at tt, codes on transistors and the model's codes, from
   build/runs/record/tt by ``python3 doc/plots/plot_record.py build/runs/record/tt/segments``

The controller's figures come from its Icarus testbench and reset test and
from the stock OpenROAD flow on sky130_fd_sc_hd at 16 MHz with a 5% derate
(``signoff sim signoff/fogsar.toml logic flow --corner tt``), and from the
controller_power bench of the same CI run.

.. list-table:: Table 15. Controller
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Testbench failures, 341 conversions
     - none
     - 0
   * - Outputs unknown after reset
     - none
     - 0
   * - Routing and DRC violations
     - none
     - 0
   * - Setup slack, slow and fast (ns)
     - at least 0
     - 14.22 and 15.66
   * - Hold slack, slow and fast (ns)
     - at least 0
     - 0.79 and 0.20
   * - Power on kit-cell transistors, one conversion at tt (uW)
     - at most 360 (project row), and with the power row at most 360 (goal)
     - 73.8, and 153.8 with the power row
   * - Wrong output bits in the power bench
     - none
     - 0

The controller's power comes from the controller_power bench, which runs the
routed netlist (333 kit cells, 4323 transistors) alone at tt with the clock
and reset buffered as in the convert deck. q and qb spell code 682, so q
toggles at every decision, and each output carries the input capacitance of
the kit cell that it drives in the converter. The figure is 1.8 times the
flow's estimate of about 40 uW. The power row reads the convert bench, where
the routed netlist would take about 2.3 h a corner, so the controller's power
is held by its own project row at tt, and a goal holds the sum of the two
rows to 360 uW.

9 What was run
--------------

The runs of Table 9 were made for this datasheet, and the whole unit-test
suite (``python3 -m pytest -q tests``) was run in the clean-clone CI run,
with the plot scripts' own cases, which check each plot on written run
folders and its failure on a missing or garbled one. The specification rows,
the model, agreement and controller figures and the configurations of the
pair, the array and the comparator were read from the sign-off runs of that
CI run. With the comparator drawn, the sampler, convert and model runs of
Table 9 and ``make residue`` were rerun. ``make convert-mismatch``,
``make crossings``, ``make record`` and ``make offset-corners`` were not,
and their figures (design notes, sections 3.1 to 3.3 and 3.7 to 3.8) are
those of the schematic comparator and the thin pull-down. The comparator's
own configuration now runs the 30 offset samples at ff_hot that
``make offset-corners`` ran on the schematic. The unit-capacitor run and the
yield curve were not rerun, because neither simulates a drawn block.
Figures 1, 2, 3, 4, 8 and 9 were made by their plot scripts, the commands
that ``make plots`` runs, on the run folders of Table 9, and Figures 5, 6
and 7 by ``make picture``. Each plot fails on a missing or garbled folder,
except that the residue and record plots are left out with a message when
their runs do not exist.
