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
.ci/run`, its build/signoff/fogsar, build/signoff/cdac,
build/signoff/bootswitch_pair and build/signoff/comparator) unless the run
column says otherwise. The switch pair, the capacitor array and the
comparator are simulated from their extracted layouts in every bench that
instantiates them, and every other block from its schematic. The margin is the worst corner's distance from the limit. Rows not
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
| Held-sample SFDR, 484.4 kHz at -1 dBFS (dB) | ≥ 66 | 98.5 | 107.8 | 94.5 | 100.0 | 28.5 | extracted pair, array and comparator; the sampled charge 20 ns after the sampling edge, limited by the switch |
| Model SFDR of the converted sample, same tone (dB) | ≥ 66, ≥ 80 stretch | 83.1 | 83.1 | 82.4 | 81.6 | 15.6 | model, project rows; the charge at balance through the extracted array, limited by the quantiser's own spurs (an ideal 10-bit quantiser reads 82.3 to 82.6 dB on the same record) |
| Same, the pair's own configuration (dB) | ≥ 66 | 98.8 | 106.9 | 94.4 | 99.6 | 28.4 | extracted pair and array, schematic comparator, `signoff run signoff/bootswitch_pair.toml` |
| Held-sample SFDR, 10 mismatch samples (dB) | ≥ 66 | 97.4 | | 92.5 | | 26.5 | extracted pair, array and comparator |
| Comparator offset sigma, 30 mismatch samples (mV) | ≤ 2 | 1.43 | | | 1.63 | 0.37 | extracted comparator; tt in both the converter's and the comparator's configuration, ff_hot in the comparator's |
| Comparator offset with no mismatch (mV) | within ±0.3 | -0.037 | -0.012 | -0.012 | -0.085 | 0.215 | extracted comparator, project row of the comparator's configuration |
| Eight DC inputs, largest distance from the best-fit line (LSB) | ≤ 1 at tt, ≤ 2 | 0.59 | 0.35 | 0.35 | 0.00 | 0.41 | whole converter on transistors, cosimulated controller |
| Same, five mismatch seeds (LSB) | ≤ 1 at tt | 0.49 | | | | 0.51 | `make convert-mismatch` |
| Power at 1 MS/s, reference and bias included (uW) | ≤ 360 | 81.0 | 74.9 | 71.4 | 99.7 | 261 | analog blocks and kit buffers; the controller is in the next row |
| Routed controller on kit cells, one conversion (uW) | | 73.8 | | | | | controller_power bench, project row at tt |
| Power with the controller (uW) | ≤ 360 | 154.8 | | | | 205 | goal, the sum of the two rows above at tt |
| Cycles from the release of reset until boost settles | ≤ 16 | 2 | 2 | 2 | 4 | 12 | startup |
| Largest voltage of a 1.8 V device, sampler and startup (V) | ≤ 1.98 | 1.830 | 1.787 | 1.875 | 2.006 | -0.026 | unmet at ff_hot (the booster's kick node), listed in signoff/pending |
| Largest voltage of the 5 V pull-down xgoff, sampler and startup (V) | ≤ 5.5 | 1.94 | 1.75 | 1.81 | 2.09 | 3.41 | project rows, its gate-oxide rating |
| Model ENOB, 484.4 kHz at -1 dBFS (bits) | ≥ 9.2 | 9.790 | 9.781 | 9.806 | 9.754 | 0.55 | model, parameters from block simulations at the corner; the array's own configuration signs off the same figures as cdac_enob |
| Model SNDR, same tone (dB, stretch) | ≥ 60 | 60.70 | 60.64 | 60.79 | 60.48 | 0.48 | model; stretch row, met at every corner |
| Model yield, 1000 instances at 9.0 bits (%) | ≥ 99 | 100 | 100 | 100 | 100 | 1 | model |
| Analytic yield against the count (pp) | ≤ 1 | 0 | 0 | 0 | 0 | 1 | model |
| Same, group sigmas scaled to 99% analytic (pp) | ≤ 1 | 0 | 0 | 0 | 0.3 | 0.7 | model, project row |
| Model codes against transistor codes (LSB) | ≤ 1 | 1 | 0 | 0 | 1 | 0 | agreement; one code of nine differs by one at tt (0.3 V) and seven at ff_hot |
| Top-plate parasitic against Ctot, preamplifier input included (%) | ≤ 5 | 6.39 | 5.14 | 5.17 | 7.98 | -2.98 | model, project row on the extracted array and comparator; unmet at every corner, listed in signoff/pending |
| Largest group error against its nominal ratio (%) | ≤ 0.1 | 0.031 | 0.025 | 0.025 | 0.038 | 0.062 | model, project row on the extracted array |
| Controller testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | 0 | Icarus, logic bench |
| Controller routing violations, setup and hold slack (ns) | 0, ≥ 0, ≥ 0 | 0, 14.22, 0.20 | | | | 0.20 | stock OpenROAD flow, sky130_fd_sc_hd, slow and fast with 5% derate |

The datasheet (doc/datasheet.rst) gives every figure with its corner, view and
run, and its plots.

The converter's own figures, printed by the same runs, follow.

| Figure | tt | ss_hot | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Codes of -0.7, -0.7, -0.5, -0.3, -0.1, 0.1, 0.3, 0.5, 0.7 V | 35 35 171 307 444 579 716 852 988 | 41 41 175 310 444 579 713 848 982 | 41 41 175 310 444 579 713 848 982 | 29 29 167 305 443 581 719 857 995 | convert; the first code after reset repeats -0.7 V |
| Gain (codes per volt) | 680.8 | 672.3 | 672.3 | 690.0 | convert |
| Offset (code at 0 V) | 511.51 | 511.52 | 511.52 | 512.00 | convert |
| Input range (V) | ±0.752 | ±0.761 | ±0.761 | ±0.741 | 0.8 V times the model bench's array gain (0.9399, 0.9511, 0.9508, 0.9261) |
| Top-plate parasitic, switches and preamplifier input included (fF) | 186.6 | 185.5 | 186.6 | 186.4 | model bench, on Ctot of 2.920, 3.609, 3.609 and 2.336 pF |
| Hold droop over 750 ns (LSB) | 0.0018 | 0.0015 | 0.0015 | 0.0024 | sampler |
| Preamplifier enable after both switch gates are off (ns) | 0.78 | 0.65 | 0.77 | 0.63 | sampler |
| Comparator input noise (uV rms, estimate) | 84 | 97 | 66 | 115 | .noise of the extracted comparator in the offset bench |
| Comparator decision, 0.78 mV after 100 mV of the other sign (ns) | 0.63 | 2.04 | 1.88 | 0.46 | comparator_timing, the comparator's configuration, rows at most 15 |
| Preamplifier wake-up after enable (ns) | 19.4 | 22.8 | 21.3 | 17.3 | comparator_timing, the comparator's configuration, row at most 25 |
| Held sample at balance, largest distance of its cubic from a line over ±0.72 V (LSB) | 0.0115 | 0.0147 | 0.0036 | 0.0153 | model bench, project row at most 0.1 |
| Balance runs against their own cubic (LSB) | 0.0043 | 0.0002 | 0.0026 | 0.0007 | model bench, project row at most 0.03 |
| Largest half settled 25 ns after either edge (LSB) | 0.0045 | 0.0038 | 0.124 | 0.0051 | dac bench, project row at most 0.25 |
| Largest rise of gate or csrc above the well of xtop (V) | 0.152 | 0.127 | 0.259 | 0.012 | sampler, project row at most 0.3; the startup bench reads 0.181, 0.172, 0.255 and 0.165 V |

Offset and gain are untrimmed and reported only. At tt the input range is
-0.752 V to +0.751 V (`make residue`, build/runs/overrange), 6% short of
the 1.6 Vpp full scale, because the top-plate parasitic and the awake
preamplifier's input shrink the DAC steps against the sampled charge. Inputs
of ±0.78, ±0.80 and ±0.85 V gave codes 0 and 1023 with no wrap. In the same
run the converter's codes sit 0.29 LSB above the model's line (10 of 35
codes one higher), a shift that appeared with the drawn comparator and that
its offset bench does not show; it stands open on the pending list (design
notes, section 3.4). Comparator noise comes from
.noise and is an estimate. The crossings of process, supply and passives,
the residue run and the mismatch runs are recorded in doc/design_notes.rst.

A 64-point record of a 484.4 kHz sine at -1 dBFS on the whole converter
(`make record`, build/runs/record/C), with the extracted pair and array and
the schematic comparator, before the comparator was drawn and xgoff made
thick, was
compared code by code with the model of the same corner. No code differs by
more than 1 LSB at tt or at ff_hot, and 16 and 21 of the 64 differ by one,
following the slope of the input, because the transistors sample about
300 ps after the edge that the model takes. SNDR on transistors is 60.9 dB at
tt and 64.2 dB at ff_hot, against 60.7 and 60.2 dB for the model without
noise. On the same 64 points an ideal quantiser reads 60.6 to 63.4 dB at the
gains of the four corners, and 1.6 dB apart for two gains 0.1% apart, so
these SNDR figures are coarse, and SFDR is not read from them.

Three blocks are drawn, each by its own klayout.db script, and each has a
configuration of its own that lists it alone among the undrawn blocks, as
listed below. `make picture` draws the pictures.

| Block | Script | Area (um²) | Extracted wiring (fF) | Configuration and its rows |
|---|---|---|---|---|
| bootswitch_pair | layout/bootswitch_pair.py | 2162 (79.9 by 27.1 um) | 187.3 | signoff/bootswitch_pair.toml: drc, lvs, pex, pair_sfdr at every corner, the cbtop via fault (lvs) |
| cdac | layout/cdac.py | 9938 (115.5 by 86.0 um) | 1732 | signoff/cdac.toml: drc, lvs, pex, cdac_enob and cdac_group_error at every corner, the LSB jog fault (lvs) |
| comparator | layout/comparator.py | 2193 (31.6 by 69.4 um) | 167.5 | signoff/comparator.toml: drc, lvs, pex, offset sigma at tt (locked) and ff_hot, offset with no mismatch, decision and wake-up times at every corner, the quad drain fault (lvs) |

The switch pair's layout (below) is DRC clean in the kit's KLayout deck and
in Magic and matches its schematic in netgen. Its pull-down xgoff is a 5 V
thick-oxide device in hvi, driven by a local inverter of sample.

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
the top-plate parasitic 6.4% of Ctot at tt and 8.0% at ff_hot with the drawn
comparator's input. Its row allows 5%, so it stands unmet on the pending
list (design notes, sections 2.8.5 and 2.9.5).

![capacitor array layout](doc/cdac.png)

The comparator's layout (below) holds the preamplifier and the latch in one
cell, mirror-symmetric about its vertical axis: the input pair as a
common-centroid quad with a dummy finger at each row end, the two load
resistors as seven interleaved segments each, and the latch with its output
capacitors mirrored. It is DRC clean in both decks and matches its schematics
in netgen (build/signoff/comparator). On its extraction the offset sigma of
30 mismatch samples is 1.43 mV at tt and 1.63 mV at ff_hot, the offset with
no mismatch at most 0.085 mV over the corners, and the .noise estimate of the
input noise 84 uV at tt and 115 uV at ff_hot.

<img src="doc/comparator.png" alt="comparator layout" width="300">

The kit needs every diffusion and tap under nsdm or psdm. The sign-off's
DRC decks do not report a diffusion left outside both, so the layout scripts
hold the rule themselves: layout/shapes.py writes a GDS only when none is
left out, and tests/test_layout.py gives that guard its known answers.

`make test` runs the unit tests and then the four sign-off configurations
side by side: the converter's on all cores but two (`-j 6` on 8 cores), and
the capacitor array's, the switch pair's and the comparator's on one each, so
that the drawn blocks' DRC, LVS, extraction and own benches overlap the
converter's benches. A failure in any configuration fails the target.
`bash .ci/run` took 27 min 16 s of wall time and 151.6 CPU minutes (8971 s
user and 123 s system, by /usr/bin/time) in a clean clone with an empty HOME
on 8 cores. The pair's configuration ended 4 min 33 s after the sign-offs
started, the array's after 5 min 43 s and the comparator's after 8 min 46 s,
while the converter's took 26 min 10 s, of which the spec check took 1272 s
and the faults check, four planted faults, 298 s. SIGNOFF PASS stood for the
pair, the array and the comparator, and SIGNOFF OPEN for the converter, whose
only failures are the pending rows. A second clean clone, of the commit that
shared the layout scripts' shape primitives and added these figures, took
27 min 14 s and 151.2 CPU minutes (8952 s user, 121 s system) with the same
figures and verdicts. A third, of the commit that added the layout scripts'
implant guard, took 29 min 2 s and 155.0 CPU minutes (9180 s user, 122 s
system), the converter's spec check 1334 s and its faults check 338 s, again
with the same figures and verdicts.

Bench times were read from the run folders of that sign-off run, one core a
ngspice run. A convert run took 527 to 604 s a corner and an agreement run
468 to 509 s, both longer than with the schematic comparator (425 to 510 s
and 352 to 398 s), the controller_power run 573 s at tt, a model run 101 to
123 s on up to three cores, a sampler run 70 to 98 s at each corner plus its
mismatch samples, the flow 98 s and the logic bench under 1 s. The
controller_power run started only after the convert runs, and ended the
spec check. On a 2-core machine the CPU time would take about 80 to 90
minutes, an estimate that was not run.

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
module to draw the switch pair, the capacitor array and the comparator, the SKY130 kit under `$PDK_ROOT`, GNU make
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
| `make picture` | the layout pictures of the switch pair, the capacitor array and the comparator |
| `make flow` | the controller through the stock OpenROAD flow, as the flow bench runs it |
| `make flow-spice` | the routed controller written as a kit-cell subcircuit (flow/sar_ctrl_gates.spice) |
| `make plots` | the datasheet's plots from recorded run folders |

`JOBS=N` sets the cores of the first five.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a file; sampler, comparator, wakeup, sampleclk and fogsar are parents included by the decks |
| benches/ | ngspice decks of the benches; the controller's Icarus testbench and reset test in benches/logic/; unitcap.sp is written by gen_unitcap.py; runs.toml and crossings.toml configure the recorded runs |
| layout/ | the klayout.db scripts that draw the switch pair, the capacitor array and the comparator, their shared layer table and shape primitives, and the script of their pictures |
| rtl/ | the controller and its d_cosim wrapper |
| flow/ | the controller's stock-flow configuration, constraints, run and report scripts, and its generated kit-cell subcircuit |
| fogsar/ | ENOB-yield analysis, split-array conversion shared by the analysis and the model, behavioural converter model, model and agreement benches, record and residue comparisons, spectrum and line-fit measurements, bench post scripts |
| tests/ | pytest cases of the analysis, the measurements and the layout scripts' implant guard; planted faults in tests/faults/ |
| signoff/ | the sign-off configurations of the converter, the switch pair, the capacitor array and the comparator, their locked limits and the pending list |
| doc/ | datasheet and its plots (doc/plots/), design review, design notes and the ENOB-yield analysis |

## 6 Known issues

A rule of the kit or a limit of the project that the sign-off command does
not report, and that the design misses, is listed here by its name in the
check that found it, with its figure. None is listed now:
bootswitch_pair:drc:bootswitch_pair/n/psdm.9 (diffusion and tap under nsdm or
psdm), found by a KLayout check outside the sign-off, holds in the switch
pair as drawn and is kept by the implant guard above.
