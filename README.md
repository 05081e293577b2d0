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

The table below holds every figure of the specification that has been run.
Each one is a schematic simulation at the corner given, made by
`signoff run signoff/fogsar.toml` unless the run column says otherwise. Rows
not yet built are listed in signoff/pending, which CI prints.

| Figure | Limit | tt | ss_hot | ss_cold | ff_hot | Source, run |
|---|---|---|---|---|---|---|
| Held-sample SFDR, 484.4 kHz at -1 dBFS (dB) | ≥ 66 | 87.3 | 92.7 | 104.2 | 83.6 | schematic switches with the disabled comparator on the cdac; the row binds extracted switches, which are not drawn yet |
| Comparator offset sigma, 30 mismatch samples (mV) | ≤ 2 | 1.19 | | | | schematic |
| Eight DC inputs, largest distance from the best-fit line (LSB) | ≤ 1 at tt, ≤ 2 | 0.71 | 0.35 | 0.35 | 0.51 | whole converter on transistors, cosimulated controller |
| Power at 1 MS/s, reference and bias included (uW) | ≤ 360 | 78.3 | 72.5 | 69.2 | 96.2 | analog blocks and kit buffers on transistors; the controller's own power is not included |
| Cycles from the release of reset until boost settles | ≤ 16 | 2 | 2 | 4 | 2 | schematic |
| Codes of -0.7, -0.7, -0.5, -0.3, -0.1, 0.1, 0.3, 0.5, 0.7 V | | 44 44 177 311 444 579 712 846 979 | 48 48 180 313 445 578 710 843 975 | 48 48 180 313 445 578 710 843 975 | 38 38 173 308 444 579 715 850 985 | convert; the first code after reset repeats -0.7 V |
| Gain (codes per volt) | reported | 668.2 | 662.3 | 662.3 | 676.7 | convert |
| Offset (code at 0 V) | reported | 511.53 | 511.52 | 511.52 | 511.52 | convert |
| Preamplifier input noise (uV rms, estimate) | | 90 | 103 | 69 | 126 | .noise, `signoff sim signoff/fogsar.toml offset --corner C --samples 0` |
| Largest device voltage in the sampler (V) | ≤ 1.98 | 1.87 | 1.88 | 1.96 | 2.03 | sampler; unmet at ff_hot, listed in signoff/pending |
| Model ENOB, SNDR, yield, agreement | see specification | | | | | not built yet, listed in signoff/pending |

Offset and gain are untrimmed and reported only. The gain is about 668 codes
per volt against 640 for an ideal array, because the top-plate parasitic
shrinks the DAC steps while the input charge is taken on it too (full scale
about ±0.77 V). Comparator noise comes from .noise and is an estimate.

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
specification), ngspice 45 with its `vlnggen` script and Verilator, the
SKY130 kit under `$PDK_ROOT`, GNU make and Python 3 with venv. Python packages
(numpy, scipy, matplotlib, pytest) are installed into build/venv from PyPI.
Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure is on the pending list.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a file; sampler, comparator, wakeup and fogsar are parents included by the decks |
| benches/ | ngspice decks of the benches; unitcap.sp is written by gen_unitcap.py |
| rtl/ | the controller and its d_cosim wrapper |
| fogsar/ | ENOB-yield analysis, spectrum and line-fit measurements, bench post scripts |
| tests/ | pytest cases of the analysis and the measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes and the ENOB-yield analysis |
