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
from `signoff run signoff/fogsar.toml -j 6` (build/signoff/fogsar) unless the
run column says otherwise. The switch pair is simulated from its extracted
layout in every sampler, startup, zero-crossing and convert run, and every
other block from its schematic. The margin is the worst corner's distance
from the limit. Rows not yet built, and rows not met, are listed in
signoff/pending, which CI prints. The model, agreement and controller rows
are those of the sign-off run in the clean-clone CI run described below.

| Figure | Limit | tt | ss_hot | ss_cold | ff_hot | Margin | Netlist, run |
|---|---|---|---|---|---|---|---|
| Held-sample SFDR, 484.4 kHz at -1 dBFS (dB) | ≥ 66 | 104.2 | 111.7 | 95.1 | 95.6 | 29.1 | extracted pair |
| Same, the pair's own configuration (dB) | ≥ 66 | 104.0 | 111.4 | 95.0 | 95.4 | 29.0 | extracted pair, `signoff run signoff/bootswitch_pair.toml -j 3` |
| Held-sample SFDR, 10 mismatch samples (dB) | ≥ 66 | 99.7 | | 93.1 | | 27.1 | extracted pair |
| Comparator offset sigma, 30 mismatch samples (mV) | ≤ 2 | 1.19 | | 1.10 | 1.42 | 0.58 | schematic; ss_cold and ff_hot from `make offset-corners` |
| Eight DC inputs, largest distance from the best-fit line (LSB) | ≤ 1 at tt, ≤ 2 | 0.58 | 0.51 | 0.51 | 0.60 | 0.42 | whole converter on transistors, cosimulated controller |
| Same, five mismatch seeds (LSB) | ≤ 1 at tt | 0.87 | | | | 0.13 | `make convert-mismatch` |
| Power at 1 MS/s, reference and bias included (uW) | ≤ 360 | 78.8 | 72.9 | 69.5 | 96.9 | 281 | analog blocks and kit buffers; the controller is not inside this figure (next row) |
| Routed controller on kit cells, one conversion (uW) | | 73.8 | | | | | controller_power bench; with the row above about 152.6 uW at tt, listed in signoff/pending |
| Cycles from the release of reset until boost settles | ≤ 16 | 4 | 2 | 2 | 2 | 12 | startup |
| Largest device voltage, sampler and startup (V) | ≤ 1.98 | 1.83 | 1.76 | 1.86 | 2.006 | -0.026 | unmet at ff_hot, listed in signoff/pending |
| Model ENOB, 484.4 kHz at -1 dBFS (bits) | ≥ 9.2 | 9.727 | 9.725 | 9.753 | 9.651 | 0.45 | model, parameters from block simulations at the corner |
| Model SNDR, same tone (dB, stretch) | ≥ 60 | 60.31 | 60.30 | 60.47 | 59.86 | -0.14 | model; stretch row, printed only, missed at ff_hot and listed in signoff/pending |
| Model yield, 1000 instances at 9.0 bits (%) | ≥ 99 | 100 | 100 | 100 | 100 | 1 | model |
| Analytic yield against the count (pp) | ≤ 1 | 0 | 0 | 0 | 0 | 1 | model |
| Same, group sigmas scaled to 99% analytic (pp) | ≤ 1 | 0.5 | 0.2 | 0.1 | 0.6 | 0.4 | model, project row |
| Model codes against transistor codes (LSB) | ≤ 1 | 0 | 0 | 0 | 1 | 0 | agreement |
| Controller testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | 0 | Icarus, logic bench |
| Controller routing violations, setup and hold slack (ns) | 0, ≥ 0, ≥ 0 | 0, 14.22, 0.20 | | | | 0.20 | stock OpenROAD flow, sky130_fd_sc_hd, slow and fast with 5% derate |

The datasheet (doc/datasheet.rst) gives every figure with its corner, view and
run, and its plots.

The converter's own figures, printed by the same runs, follow.

| Figure | tt | ss_hot | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Codes of -0.7, -0.7, -0.5, -0.3, -0.1, 0.1, 0.3, 0.5, 0.7 V | 43 43 176 310 444 579 713 847 980 | 47 47 179 312 445 578 711 844 976 | 47 47 179 312 445 578 711 844 976 | 37 37 172 308 443 579 715 851 986 | convert; the first code after reset repeats -0.7 V |
| Gain (codes per volt) | 669.9 | 664.0 | 664.0 | 678.2 | convert |
| Offset (code at 0 V) | 511.55 | 511.54 | 511.54 | 511.41 | convert |
| Hold droop over 750 ns (LSB) | 0.008 | 0.009 | 0.014 | 0.019 | sampler, pair configuration |
| Preamplifier enable after both switch gates are off (ns) | 0.59 | 0.48 | 0.59 | 0.40 | sampler |
| Preamplifier input noise (uV rms, estimate) | 90 | 103 | 69 | 126 | .noise, `signoff sim signoff/fogsar.toml offset --corner C --samples 0` |
| Held sample at balance, largest distance of its cubic from a line over ±0.72 V (LSB) | 0.23 | 0.21 | 0.18 | 0.32 | model bench; 0.1 LSB budgeted, listed in signoff/pending |

Offset and gain are untrimmed and reported only. At tt the input range is
±0.761 V (`make residue`, build/runs/overrange), 4.8% short of the 1.6 Vpp
full scale, because the top-plate parasitic and the awake preamplifier's
input shrink the DAC steps against the sampled charge. Inputs of ±0.78, ±0.80
and ±0.85 V gave codes 0 and 1023 with no wrap. Comparator noise comes from
.noise and is an estimate. The crossings of process, supply and passives,
the residue run and the mismatch runs are recorded in doc/design_notes.rst.

The switch pair's layout (below, made by `make picture`) is DRC clean in the
kit's KLayout deck and in Magic, matches its schematic in netgen (30 devices,
9 ports), covers 1867 um² and carries 162.6 fF of extracted wiring.

![switch pair layout](doc/bootswitch_pair.png)

Bench times were read from the run folders of the sign-off run in the
clean-clone CI run, one core a ngspice run on the machine's 8 cores. A convert
run took 451 to 507 s a corner and an agreement run 367 to 440 s, the two
running side by side. A model run took 104 to 114 s on up to three cores, a
sampler run 61 to 67 s (about 55 to 60 s a mismatch sample), the flow 131 s
and the logic bench 1 s. The controller_power bench took 543 s at tt and,
started last, set the end of the spec check, which took 1222 s. The faults
check took 124 s. Alone, a convert run takes about 290 to 300 s, so
`make convert` takes about 6 minutes on a fresh machine, most of it the one
convert run. `bash .ci/run`, which builds everything and runs `make test`
with both sign-offs, took 24 min 40 s in a clean clone on 8 cores, and
26 min 17 s in a second clean clone after the model and agreement benches
shared their deck set-up, with the same figures (spec check 1284 s).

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
module to draw the switch pair, the SKY130 kit under `$PDK_ROOT`, GNU make
and Python 3 with venv. Python packages
(numpy, scipy, matplotlib, pytest) are installed into build/venv from PyPI.
Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure is on the pending list.

Runs too long for CI are make targets, recorded in doc/design_notes.rst.

| Target | Run |
|---|---|
| `make residue` | 21 inputs of ±0.2 V in 20 mV steps and seven inputs beyond full scale, tt |
| `make convert-mismatch` | convert bench with mismatch, five fixed seeds, tt |
| `make offset-corners` | comparator offset, 30 mismatch samples at ss_cold and ff_hot |
| `make crossings` | each block's shortest bench where process, supply and passives cross |
| `make zero-cross` | the zero-crossing bench at tt, ss_cold and ff_hot |
| `make residue-model` | the model bench at tt, then the 21 residue inputs through the model against the codes of `make residue` |
| `make picture` | the layout picture of the switch pair |
| `make flow` | the controller through the stock OpenROAD flow, as the flow bench runs it |
| `make flow-spice` | the routed controller written as a kit-cell subcircuit (flow/sar_ctrl_gates.spice) |
| `make plots` | the datasheet's plots from recorded run folders |

`JOBS=N` sets the cores of the first four.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a file; sampler, comparator, wakeup, sampleclk and fogsar are parents included by the decks |
| benches/ | ngspice decks of the benches; the controller's Icarus testbench and reset test in benches/logic/; unitcap.sp is written by gen_unitcap.py; runs.toml and crossings.toml configure the recorded runs |
| layout/ | the klayout.db script that draws the switch pair, and the script of its picture |
| rtl/ | the controller and its d_cosim wrapper |
| flow/ | the controller's stock-flow configuration, constraints, run and report scripts, and its generated kit-cell subcircuit |
| fogsar/ | ENOB-yield analysis, behavioural converter model, model and agreement benches, spectrum and line-fit measurements, bench post scripts |
| tests/ | pytest cases of the analysis and the measurements; planted faults in tests/faults/ |
| signoff/ | the sign-off configurations of the converter and the switch pair, the locked limits and the pending list |
| doc/ | datasheet and its plots (doc/plots/), design review, design notes and the ENOB-yield analysis |
