# fogsar

fogsar is a 10-bit, 1 MS/s fully differential SAR ADC for SKY130. A pair of
gate-boosted bootstrapped switches samples the input onto the top plates of two
9-bit split binary MIM arrays. Bottom-plate switches move the arrays between a
0.8 V reference and ground with constant-common-mode switching. A resistively
loaded preamplifier drives a StrongARM latch, and a SystemVerilog controller
runs 16 cycles of a 16 MHz clock per conversion. Every analog block is a
hand-written ngspice subcircuit on the kit's transistors, resistors and MIM
capacitors, and the controller runs beside them through d_cosim and Verilator.

## 1 Block diagram

```
 vinp ─►┌──────────────┐ topp ┌────────────┐        ┌────────┐      ┌───────┐ q,qb ┌──────────┐ data[9:0]
 vinn ─►│ bootswitch   │─────►│ cdac  (P)  │◄───────│ refsw  │      │       │─────►│ sar_ctrl │─► valid
        │ pair         │ topn │ cdac  (N)  │◄───────│ (P, N) │◄─────│       │      │ (SV)     │
        └──────▲───────┘─────►└─────┬──────┘        └───▲────┘      │       │      └──┬───────┘
               │ boost              └── topp, topn ──► preamp ────► latch ◄── strobe ─┤
        ┌──────┴──────┐                      enable ───►▲ ibias 10 uA                 │ 34 bottom-plate bits
        │ clkboost    │◄── sample ────────────────────────────────────────────────────┘ (kit buffers)
        └─────────────┘                              vref 0.8 V, clk 16 MHz, rst_n
```

## 2 Results

The table below holds every figure of the specification that has been run,
from the sign-off run of the clean-clone CI run described below (`bash
.ci/run`, its build/signoff/fogsar, build/signoff/cdac and
build/signoff/bootswitch_pair) unless the run column says otherwise. The
switch pair and the capacitor array are simulated from their extracted layouts
in every bench that instantiates them, and every other block from its
schematic. The margin is the worst corner's distance from the limit. Rows not
yet built, and rows not met, are listed in signoff/pending, which CI prints.

Two SFDR figures are given. The held-sample SFDR reads the charge on the top
plates 20 ns after the sampling edge with the comparator disabled, so it
judges the sampler alone. The model's SFDR of the converted sample takes the
held sample at balance from the model bench's balance runs, which include
the preamplifier's input charge between sampling and balance, and converts a
16384-point record through the array. Since the disabled preamplifier holds
its source node at VDD, the held sample at balance lies within 0.017 LSB of
a line at every corner, and the converted-sample SFDR is set by quantisation.

| Figure | Limit | tt | ss_hot | ss_cold | ff_hot | Margin | Netlist, run |
|---|---|---|---|---|---|---|---|
| Held-sample SFDR, 484.4 kHz at -1 dBFS (dB) | ≥ 66 | 103.4 | 115.3 | 94.9 | 96.6 | 28.9 | extracted pair and array; the sampled charge 20 ns after the sampling edge, limited by the switch |
| Model SFDR of the converted sample, same tone (dB) | ≥ 66, ≥ 80 stretch | 83.0 | 83.2 | 82.5 | 83.1 | 16.5 | model, project rows; the charge at balance through the extracted array, limited by the quantiser's own spurs (an ideal 10-bit quantiser reads 82.3 to 82.6 dB on the same record) |
| Same, the pair's own configuration (dB) | ≥ 66 | 103.1 | 115.9 | 94.8 | 96.3 | 28.8 | extracted pair and array, `signoff run signoff/bootswitch_pair.toml` |
| Held-sample SFDR, 10 mismatch samples (dB) | ≥ 66 | 99.3 | | 93.0 | | 27.0 | extracted pair and array |
| Comparator offset sigma, 30 mismatch samples (mV) | ≤ 2 | 1.14 | | 1.07 | 1.34 | 0.66 | schematic; ss_cold and ff_hot from `make offset-corners` |
| Eight DC inputs, largest distance from the best-fit line (LSB) | ≤ 1 at tt, ≤ 2 | 0.45 | 0.42 | 0.42 | 0.35 | 0.55 | whole converter on transistors, cosimulated controller |
| Same, five mismatch seeds (LSB) | ≤ 1 at tt | 0.49 | | | | 0.51 | `make convert-mismatch` |
| Power at 1 MS/s, reference and bias included (uW) | ≤ 360 | 80.0 | 74.1 | 70.7 | 98.1 | 262 | analog blocks and kit buffers; the controller is in the next row |
| Routed controller on kit cells, one conversion (uW) | | 73.8 | | | | | controller_power bench, project row at tt |
| Power with the controller (uW) | ≤ 360 | 153.8 | | | | 206 | goal, the sum of the two rows above at tt |
| Cycles from the release of reset until boost settles | ≤ 16 | 4 | 2 | 2 | 2 | 12 | startup |
| Largest device voltage, sampler and startup (V) | ≤ 1.98 | 1.83 | 1.76 | 1.86 | 2.006 | -0.026 | unmet at ff_hot, listed in signoff/pending |
| Model ENOB, 484.4 kHz at -1 dBFS (bits) | ≥ 9.2 | 9.786 | 9.777 | 9.805 | 9.744 | 0.54 | model, parameters from block simulations at the corner; the array's own configuration signs off the same figures as cdac_enob |
| Model SNDR, same tone (dB, stretch) | ≥ 60 | 60.67 | 60.62 | 60.78 | 60.42 | 0.42 | model; stretch row, met at every corner |
| Model yield, 1000 instances at 9.0 bits (%) | ≥ 99 | 100 | 100 | 100 | 100 | 1 | model |
| Analytic yield against the count (pp) | ≤ 1 | 0 | 0 | 0 | 0 | 1 | model |
| Same, group sigmas scaled to 99% analytic (pp) | ≤ 1 | 0 | 0 | 0 | 0.2 | 0.8 | model, project row |
| Model codes against transistor codes (LSB) | ≤ 1 | 0 | 0 | 0 | 0 | 1 | agreement |
| Top-plate parasitic against Ctot, preamplifier input included (%) | ≤ 5 | 6.11 | 4.92 | 4.95 | 7.63 | -2.63 | model, project row on the extracted array; unmet at tt and ff_hot, listed in signoff/pending |
| Largest group error against its nominal ratio (%) | ≤ 0.1 | 0.031 | 0.025 | 0.025 | 0.038 | 0.062 | model, project row on the extracted array |
| Controller testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | 0 | Icarus, logic bench |
| Controller routing violations, setup and hold slack (ns) | 0, ≥ 0, ≥ 0 | 0, 14.22, 0.20 | | | | 0.20 | stock OpenROAD flow, sky130_fd_sc_hd, slow and fast with 5% derate |

The datasheet (doc/datasheet.rst) gives every figure with its corner, view and
run, and its plots.

The converter's own figures, printed by the same runs, follow.

| Figure | tt | ss_hot | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Codes of -0.7, -0.7, -0.5, -0.3, -0.1, 0.1, 0.3, 0.5, 0.7 V | 37 37 172 308 444 579 715 851 986 | 42 42 176 310 444 579 713 847 981 | 42 42 176 310 444 579 713 847 981 | 30 30 168 305 443 580 718 855 993 | convert; the first code after reset repeats -0.7 V |
| Gain (codes per volt) | 678.1 | 670.9 | 670.9 | 687.7 | convert |
| Offset (code at 0 V) | 511.52 | 511.52 | 511.52 | 511.49 | convert |
| Input range (V) | ±0.754 | ±0.763 | ±0.762 | ±0.743 | 0.8 V times the model bench's array gain (0.9424, 0.9531, 0.9529, 0.9291) |
| Top-plate parasitic, switches and preamplifier input included (fF) | 178.5 | 177.4 | 178.6 | 178.3 | model bench, on Ctot of 2.920, 3.609, 3.609 and 2.336 pF |
| Hold droop over 750 ns (LSB) | 0.0018 | 0.0015 | 0.0015 | 0.0024 | sampler, pair configuration |
| Preamplifier enable after both switch gates are off (ns) | 0.60 | 0.50 | 0.62 | 0.41 | sampler |
| Preamplifier input noise (uV rms, estimate) | 90 | 103 | 69 | 126 | .noise in the offset bench |
| Held sample at balance, largest distance of its cubic from a line over ±0.72 V (LSB) | 0.0138 | 0.0164 | 0.0048 | 0.0144 | model bench, project row at most 0.1 |
| Balance runs against their own cubic (LSB) | 0.0018 | 0.0004 | 0.0019 | 0.0020 | model bench, project row at most 0.03 |
| Largest half settled 25 ns after either edge (LSB) | 0.0045 | 0.0038 | 0.124 | 0.0051 | dac bench, project row at most 0.25 |
| Largest rise of gate or csrc above the well of xtop (V) | 0.186 | 0.144 | 0.264 | 0.030 | sampler, project row at most 0.3; the startup bench reads 0.187, 0.144, 0.264 and 0.136 V |

Offset and gain are untrimmed and reported only. At tt the input range is
±0.754 V (`make residue`, build/runs/overrange), 5.7% short of the 1.6 Vpp
full scale, because the top-plate parasitic and the awake preamplifier's
input shrink the DAC steps against the sampled charge. Inputs of ±0.78, ±0.80
and ±0.85 V gave codes 0 and 1023 with no wrap. Comparator noise comes from
.noise and is an estimate. The crossings of process, supply and passives,
the residue run and the mismatch runs are recorded in doc/design_notes.rst.

A 64-point record of a 484.4 kHz sine at -1 dBFS on the whole converter
(`make record`, build/runs/record/C), with the extracted pair and array, was
compared code by code with the model of the same corner. No code differs by
more than 1 LSB at tt or at ff_hot, and 16 and 21 of the 64 differ by one,
following the slope of the input, because the transistors sample about
300 ps after the edge that the model takes. SNDR on transistors is 60.9 dB at
tt and 64.2 dB at ff_hot, against 60.7 and 60.2 dB for the model without
noise. On the same 64 points an ideal quantiser reads 60.6 to 63.4 dB at the
gains of the four corners, and 1.6 dB apart for two gains 0.1% apart, so
these SNDR figures are coarse, and SFDR is not read from them.

The switch pair's layout (below, made by `make picture`) is DRC clean in the
kit's KLayout deck and in Magic, matches its schematic in netgen (30 devices,
9 ports), covers 1867 um² and carries 162.6 fF of extracted wiring.

![switch pair layout](doc/bootswitch_pair.png)

The capacitor array's layout (below) holds 512 units in 32 columns and 16
rows, common-centroid with the halves of each group interleaved, inside a
ring of 100 dummy units at VSS. The top plate is one metal4 net of row
strips, and the bottom-plate lines run on metal1 under a metal2 shield at VSS
to buses below the array. In the CI run's build/signoff/cdac it is DRC clean
in both decks, matches its schematic in netgen with the shorted dummies
dropped, covers 9938 um² (115.5 um by 86.0 um) and carries 1732 fF of
extracted wiring, most of it
between bottom plates, lines and the shield. Every unit gains 258 aF between
its plates, alike for every group, and the largest group error against its
nominal ratio is 0.025% to 0.038% over the corners. The top plate gains
about 85 fF to VSS, which with the switches and the preamplifier input makes
the top-plate parasitic 6.1% of Ctot at tt and 7.6% at ff_hot. Its row
allows 5%, so it stands unmet on the pending list (design notes, section
2.8.5).

![capacitor array layout](doc/cdac.png)

`make test` runs the unit tests and then the three sign-off configurations
side by side: the converter's on all cores but two (`-j 6` on 8 cores), and
the capacitor array's and the switch pair's on one each, so that the drawn
blocks' DRC, LVS, extraction and own benches overlap the converter's benches.
A failure in any configuration fails the target. `bash .ci/run` took
27 min 2 s of wall time and 117.1 CPU minutes (6931 s user and 95 s system,
by /usr/bin/time) in a clean clone with an empty HOME on 8 cores. The array's
configuration ended 5 min 31 s after the sign-offs started and the pair's
after 4 min 16 s, while the converter's took 26 min, of which the spec check
took 1355 s and the faults check, four planted faults, 206 s. A second clean
clone, of the commit that added the figures to these documents, took
24 min 41 s and 105.2 CPU minutes (6220 s user, 92 s system) with the same
figures and verdicts.

Bench times were read from the run folders of that sign-off run, one core a
ngspice run. The longest bench was controller_power, 521 s at tt, which
started last and set the end of the spec check. A convert run took 425 to
510 s a corner and an agreement run 352 to 398 s, a model run 84 to 90 s on
up to three cores, a sampler run 51 to 60 s at each corner plus its mismatch
samples, the flow 96 s and the logic bench under 1 s. Alone, a convert run
takes about 290 to 300 s, so `make convert` takes about 6 minutes on a fresh
machine, most of it the one convert run. On a 2-core machine the CPU time
would take about 60 to 70 minutes, an estimate that was not run, because
the convert, agreement and controller power runs then queue behind one
another.

The controller's power is measured on transistors in its own bench. The
routed netlist (flow/sar_ctrl_gates.spice, 333 kit cells) runs alone at tt on
its own supply, with the clock and reset buffered as in the convert deck, q
and qb spelling code 682 so that q toggles at every decision, and each output
loaded with the input capacitance of the kit cell that it drives in the
converter. The bench reads the supply over one conversion and checks data and
valid against the code. It costs about 9 minutes of one core in CI. Placed
inside the convert deck, the same netlist projected to 2.3 h a corner, so the
power row, which reads the convert bench, still holds the analog part alone.

## 3 Ports

The converter's analog core (analog/fogsar.spice) has the following ports.

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | in | differential input, 1.6 Vpp full scale, 0.9 V common mode |
| vref | in | 0.8 V reference, current counted in power |
| ibias | in | 10 uA bias current |
| sample_in, strobe_in | in | controller outputs, buffered by kit cells |
| ctlp*_in, ctln*_in | in | 17 bottom-plate controls a side, buffered by kit cells |
| q_out, qb_out | out | decision to the controller |
| vdd, vss | supply | 1.62 to 1.98 V |

The controller (rtl/sar_ctrl.sv) has the ports clk, rst_n, q, qb, sample,
strobe, ctlp[16:0], ctln[16:0], data[9:0] and valid. After rst_n rises it
toggles sample for 16 cycles so the booster and the bootstrap capacitors
settle, then converts continuously. Track runs from the rising edge of cycle 0
to the falling edge in cycle 3, strobes follow the clock's high phase in
cycles 4 to 13, and valid is high in cycle 15 with data[9:0] from cycle 14.

## 4 Use

Two commands do all the set-up on a fresh machine. The first builds the Python
environment and the cosimulated controller, converts the eight DC inputs at
the typical corner and prints the codes. The second runs the unit tests and
the whole sign-off.

```
make convert
make test
```

The project needs these tools on the machine: `signoff` (the sign-off
command, which runs every bench at every corner and holds each figure to the
specification), ngspice 45 with its `vlnggen` script and Verilator, Magic and
netgen for the layout checks, Icarus Verilog for the controller's testbench,
Yosys, OpenROAD and the stock OpenROAD flow under `$FLOW_HOME` for the
controller's place and route, a Python at `$PYTHON_EXE` with the klayout
module to draw the switch pair and the capacitor array, the SKY130 kit under `$PDK_ROOT`, GNU make
and Python 3 with venv. Python packages
(numpy, scipy, matplotlib, pytest) are installed into build/venv from PyPI.
Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure is on the pending list.

Runs too long for CI are make targets, recorded in doc/design_notes.rst.

| Target | Run |
|---|---|
| `make residue` | 35 inputs over ±0.75 V and seven inputs beyond full scale, tt |
| `make record` | a 64-point sine at -1 dBFS on the whole converter in eight segments side by side, compared code by code with the model, at tt and ff_hot (`RECORD_CORNERS`) |
| `make convert-mismatch` | convert bench with mismatch, five fixed seeds, tt |
| `make offset-corners` | comparator offset, 30 mismatch samples at ss_cold and ff_hot |
| `make crossings` | each block's shortest bench where process, supply and passives cross |
| `make zero-cross` | the zero-crossing bench at tt, ss_cold and ff_hot |
| `make residue-model` | the model bench at tt, then the 35 residue inputs through the model against the codes of `make residue` |
| `make picture` | the layout pictures of the switch pair and the capacitor array |
| `make flow` | the controller through the stock OpenROAD flow, as the flow bench runs it |
| `make flow-spice` | the routed controller written as a kit-cell subcircuit (flow/sar_ctrl_gates.spice) |
| `make plots` | the datasheet's plots from recorded run folders |

`JOBS=N` sets the cores of the first five.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a file; sampler, comparator, wakeup, sampleclk and fogsar are parents included by the decks |
| benches/ | ngspice decks of the benches; the controller's Icarus testbench and reset test in benches/logic/; unitcap.sp is written by gen_unitcap.py; runs.toml and crossings.toml configure the recorded runs |
| layout/ | the klayout.db scripts that draw the switch pair and the capacitor array, and the script of their pictures |
| rtl/ | the controller and its d_cosim wrapper |
| flow/ | the controller's stock-flow configuration, constraints, run and report scripts, and its generated kit-cell subcircuit |
| fogsar/ | ENOB-yield analysis, split-array conversion shared by the analysis and the model, behavioural converter model, model and agreement benches, record and residue comparisons, spectrum and line-fit measurements, bench post scripts |
| tests/ | pytest cases of the analysis and the measurements; planted faults in tests/faults/ |
| signoff/ | the sign-off configurations of the converter, the switch pair and the capacitor array, the locked limits (that of the drawn comparator included, whose configuration comes with its layout) and the pending list |
| doc/ | datasheet and its plots (doc/plots/), design review, design notes and the ENOB-yield analysis |
