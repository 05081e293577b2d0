# ----------------------------------------------------------------------------
# model_bench.py   block simulations at the corner, then the model
# ----------------------------------------------------------------------------
import glob
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import numpy as np

from fogsar import model

MISMATCH_SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)
MISMATCH_COPIES = 16
AC_FREQUENCY = 1e6
WORKERS = 3
SAMPLER_CYCLES = 31
SAMPLER_POINTS = 64
HARMONICS = (2, 3, 4, 5, 6, 7)
VREF = 0.8
VCM = 0.9

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run through signoff")
    return {name: os.environ[name] for name in names}


def header(mismatch=False, seed=1):
    """The corner's header, with mismatch and the seed set as the sign-off runs set them."""
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        text = handle.read()
    switch = "1" if mismatch else "0"
    text, count = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*\d+", f".param MC_MM_SWITCH={switch}", text)
    if count != 1:
        raise BenchError("the header has no MC_MM_SWITCH line to set")
    text, count = re.subn(r"(?im)^(\.option\s.*\bseed=)\d+", rf"\g<1>{seed}", text)
    if count != 1:
        raise BenchError("the header has no seed option to set")
    return text


def subcircuits(path):
    """Names of the subcircuits that a netlist file defines, in lower case."""
    if not os.path.isfile(path):
        raise BenchError(f"netlist {path} is missing")
    with open(path) as handle:
        text = handle.read()
    starts = re.findall(r"(?im)^[ \t]*\.subckt\b[ \t]*(\S*)", text)
    ends = re.findall(r"(?im)^[ \t]*\.ends\b", text)
    if not starts or "" in starts or len(starts) != len(ends):
        raise BenchError(f"netlist {path} does not hold whole subcircuits")
    return {name.lower() for name in starts}


def missing_cells(netlist, library):
    """Project cells (one NAME.spice each in the library folder) that the
    netlist does not define.

    A configuration of kind analog puts only its drawn cells in the netlist,
    so the undrawn ones come from analog/. Including a cell that a deck does
    not use is harmless.
    """
    defined = subcircuits(netlist)
    paths = glob.glob(os.path.join(library, "*.spice"))
    names = sorted(os.path.basename(path)[:-len(".spice")] for path in paths)
    if not names:
        raise BenchError(f"no cells in {library}")
    return [name for name in names if name.lower() not in defined]


def cells(root):
    """Includes of the netlist, the kit's standard cells, and the schematic of
    every project cell that the netlist lacks."""
    netlist = os.environ["SIGNOFF_NETLIST"]
    library = os.path.join(root, "analog")
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f".include {netlist}", f".include {kit}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]
    lines += [f".include {library}/{name}.spice" for name in missing_cells(netlist, library)]
    return "\n".join(lines)


def bench_body(path, root):
    """A bench deck of the project without its title, its standard cells and
    its includes of project cells, which cells() supplies from the netlist or
    from analog/.

    The extracted pair is flat, so a probe xpair.xp.gate becomes xpair.xp_gate.
    """
    with open(path) as handle:
        lines = handle.read().splitlines()[1:]
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        extracted = "xp_gate" in handle.read()
    library = os.path.join(root, "analog")
    body = []
    for line in lines:
        line = line.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk")).replace("$ROOT", root)
        include = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if include:
            target = os.path.abspath(include.group(1))
            if "sky130_fd_sc_hd" in target or os.path.dirname(target) == library and target.endswith(".spice"):
                continue
        if extracted:
            line = re.sub(r"\bxpair\.x([pn])\.", r"xpair.x\1_", line)
        body.append(line)
    return "\n".join(body)


def run(name, text):
    """Run one deck in the run folder, return its log, fail on any error."""
    folder = os.environ["SIGNOFF_DIR"]
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise BenchError(f"{name}: {line.strip()}")
    return text


# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figures(log, names):
    """Values printed as 'name = number'; every name must be there once, finite."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log)
        if len(values) != 1:
            raise BenchError(f"{name} printed {len(values)} times, not once")
        try:
            value = float(values[0])
        except ValueError:
            raise BenchError(f"{name} = {values[0]} is not a number") from None
        if not np.isfinite(value):
            raise BenchError(f"{name} = {values[0]} is not finite")
        found[name] = value
    return found


def table(log, tag, columns):
    """Rows printed as 'tag v1 v2 ...', all numeric."""
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != columns + 1:
            raise BenchError(f"'{line.strip()}' has {len(fields) - 1} values, not {columns}")
        try:
            rows.append([float(field) for field in fields[1:]])
        except ValueError:
            raise BenchError(f"'{line.strip()}' is not numeric") from None
    if not rows:
        raise BenchError(f"no '{tag}' rows were printed")
    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        raise BenchError(f"a '{tag}' row is not finite")
    return values


def held_samples(path):
    """The sampler bench's held differential samples, in order."""
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing")
    with open(path) as handle:
        rows = table("\n".join(f"held {line}" for line in handle if line.strip()), "held", 2)
    if len(rows) != SAMPLER_POINTS or not np.array_equal(rows[:, 0], np.arange(SAMPLER_POINTS)):
        raise BenchError(f"{path} holds {len(rows)} samples, not indices 0 .. {SAMPLER_POINTS - 1}")
    if np.any(rows[:, 1] == 99):
        raise BenchError(f"{path} holds a failed measure")
    return rows[:, 1]


def harmonics(samples, cycles=SAMPLER_CYCLES, orders=HARMONICS):
    """(order, ratio, phase) of each harmonic of a coherent record against its tone.

    Harmonics alias into bin order*cycles modulo the record length, and those
    that land in the upper half are read as the conjugate of their image.
    """
    x = np.asarray(samples, dtype=float)
    points = x.size
    spectrum = np.fft.fft(x - x.mean())
    tone = spectrum[cycles]
    if abs(tone) == 0.0:
        raise BenchError("the held record has no tone")
    result = []
    for order in orders:
        index = (order * cycles) % points
        if index in (0, cycles, points - cycles) or 2 * index == points:
            raise BenchError(f"harmonic {order} lands on DC, Nyquist or the tone")
        value = spectrum[index] if index < points // 2 else np.conj(spectrum[points - index])
        phase = np.angle(value) - order * np.angle(tone)
        result.append((order, float(abs(value) / abs(tone)), float(np.angle(np.exp(1j * phase)))))
    return result


# ----------------------------------------------------------------------------
# Array: gain, group capacitances and sigmas
# ----------------------------------------------------------------------------
BOTTOMS = [f"bot{name}" for name in model.GROUPS[:-1]]
RESET = [VREF if name.endswith("a") or name == "bot0" else 0.0 for name in BOTTOMS]


def array_deck(root, mismatch, seed):
    """Two arrays with floating top plates, the comparator and the input
    switches in hold in place, and copies of the array with their top plates
    held for the capacitances.

    The comparator stays disabled, as at the sampling instant. An awake
    preamplifier's Miller capacitance cancels at balance, where every code
    edge is decided, so it must not be counted in the gain.
    """
    copies = MISMATCH_COPIES if mismatch else 1
    lines = [f"fogsar array at the corner, seed {seed}", header(mismatch, seed), cells(root),
             "vdd  vdd  0  {vdd}", "ibias 0 ibias 10u", "ven  enable 0 0", "vst  strobe 0 0",
             f"vcm  cm   0  {VCM}"]

    # driven bottom plates, shared by every array
    for side in "pn":
        for name, level in zip(BOTTOMS, RESET):
            lines.append(f"v{name}{side} {name}{side} 0 dc {level} ac 0")
    pins_p = " ".join(f"{name}p" for name in BOTTOMS)
    pins_n = " ".join(f"{name}n" for name in BOTTOMS)

    # The input switches load the top plates in hold too. The bias resistors
    # are kept at 100 Mohm so that switch leakage at ff_hot cannot move the
    # top plates, and they shift the real part of the transfer by under 1e-6.
    if not mismatch:
        lines += [f"xcp topp {pins_p} 0 cdac", f"xcn topn {pins_n} 0 cdac",
                  "xcmp topp topn strobe enable ibias q qb vdd 0 comparator",
                  "xpair vinp vinn topp topn sample sample_b boost vdd 0 bootswitch_pair",
                  f"vip vinp 0 {VCM}", f"vin vinn 0 {VCM}", "vsm sample 0 0", "vsb sample_b 0 {vdd}",
                  "vbo boost 0 {2*vdd}", "rtp topp cm 1e8", "rtn topn cm 1e8"]

    # top plates held by sources that read each group's charge
    for copy in range(copies):
        lines += [f"xh{copy} held{copy} {pins_p} 0 cdac", f"vh{copy} held{copy} 0 dc {VCM} ac 0"]

    control = [".control", "set num_threads=1"]
    for index, name in enumerate(BOTTOMS):
        control += [f"alter @v{name}p[acmag] = 0.5", f"alter @v{name}n[acmag] = 0.5",
                    f"alter @v{name}n[acphase] = 180",
                    f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}"]
        if not mismatch:
            control += ["let move = real(v(topp) - v(topn))", f'echo "transfer {index} $&move"']
        for copy in range(copies):
            control += [f"let charge = imag(i(vh{copy}))/(2*pi*{AC_FREQUENCY:g}*0.5)",
                        f'echo "capacitance {index} {copy} $&charge"']
        control += ["destroy all", f"alter @v{name}p[acmag] = 0", f"alter @v{name}n[acmag] = 0"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def array_nominal(log):
    """Group capacitances in F and the top-plate parasitic from the nominal run."""
    transfer = table(log, "transfer", 2)
    capacitance = table(log, "capacitance", 3)
    if len(transfer) != len(BOTTOMS) or len(capacitance) != len(BOTTOMS):
        raise BenchError("the array run printed the wrong number of groups")
    moves = transfer[:, 1]
    groups = capacitance[:, 2]
    if np.any(moves <= 0.0) or np.any(groups <= 0.0):
        raise BenchError("a group reads a capacitance or transfer that is not positive")

    # the dummy is drawn as the LSB unit
    dummy = groups[-1]
    top = groups.sum() / moves.sum()
    parasitic = top - groups.sum() - dummy
    if parasitic < 0.0:
        raise BenchError(f"top-plate parasitic reads {parasitic:.3e} F")
    return np.append(groups, dummy), parasitic


def array_sigmas(logs):
    """Relative sigma of each group over every seed and copy."""
    draws = []
    for log in logs:
        rows = table(log, "capacitance", 3)
        if len(rows) != len(BOTTOMS) * MISMATCH_COPIES:
            raise BenchError("a mismatch run printed the wrong number of capacitances")
        draws.append(rows[:, 2].reshape(len(BOTTOMS), MISMATCH_COPIES))
    values = np.concatenate(draws, axis=1)
    if np.any(values <= 0.0):
        raise BenchError("a mismatch capacitance is not positive")
    sigmas = values.std(axis=1, ddof=1) / values.mean(axis=1)
    return np.append(sigmas, sigmas[-1])


def group_error(groups):
    """Largest error of a group's capacitance against its nominal share of the
    groups' sum, as a fraction of that share, either sign.

    groups holds the 17 switched groups (8a .. 1b and 0) in farads, no dummy.
    """
    units = model.UNITS[:-1]
    groups = np.asarray(groups, dtype=float)
    if groups.shape != units.shape:
        raise BenchError(f"{groups.size} group capacitances, not {units.size}")
    if not np.all(np.isfinite(groups)) or np.any(groups <= 0.0):
        raise BenchError("a group capacitance is not positive and finite")
    nominal = groups.sum() * units / units.sum()
    return float(np.max(np.abs(groups / nominal - 1.0)))


# ----------------------------------------------------------------------------
# Held sample at balance
# ----------------------------------------------------------------------------
BALANCE_INPUTS = (-0.72, -0.6, -0.5, -0.35, -0.2, -0.05, 0.05, 0.2, 0.35, 0.5, 0.6, 0.72)
BALANCE_CONVERSIONS = 4
BALANCE_SETTLE = 340e-9
BALANCE_READ = 780e-9
BALANCE_PROBE = 800e-9
BALANCE_PROBE_READ = 950e-9
BALANCE_RELEASE = 1090e-9


def plate_levels(code):
    """Each bottom plate's level after the decisions of code, side P then N.

    Bit 0 moves no plate, so codes 2k and 2k + 1 set the same levels.
    """
    levels = {}
    for side in "pn":
        levels.update({f"{name}{side}": level for name, level in zip(BOTTOMS, RESET)})
    for bit in range(model.BITS - 1, 0, -1):
        higher = (code >> bit) & 1
        if bit == 1:
            levels["bot0p" if higher else "bot0n"] = 0.0
            continue
        group = bit - 1
        if higher:
            levels[f"bot{group}ap"], levels[f"bot{group}bn"] = 0.0, VREF
        else:
            levels[f"bot{group}bp"], levels[f"bot{group}an"] = VREF, 0.0
    return levels


def balance_deck(root, volts, code):
    """Sampler, both arrays and the comparator, as in the converter, with the
    bottom plates driven to the levels of code after each sampling edge.

    The comparator wakes as in a conversion. Its awake input capacitance
    shrinks the top-plate steps, so one LSB unit is moved again late in the
    last conversion and its step scales the residue read before it.
    """
    period = 1e-6
    lines = [f"fogsar held sample at balance, {volts:+.3f} V, code {code}", header(), cells(root),
             "vdd   vdd    0  {vdd}", "ibias vdd ibias 10u", "vst   strobe 0  0",
             f"vinp  inp_src 0 {VCM + volts / 2:.6f}", f"vinn  inn_src 0 {VCM - volts / 2:.6f}",
             "rinp  inp_src vinp 50", "rinn  inn_src vinn 50",
             "vclk  clk_src 0  pulse(0 {vdd} 100n 100p 100p 218.65n 1u)", "rclk  clk_src clk 50",
             "xclk  clk sample sample_b enable vdd 0 sampleclk",
             "xsamp vinp vinn topp topn sample sample_b vdd 0 sampler",
             "xcmp  topp topn strobe enable ibias q qb vdd 0 comparator",
             "cq    q  0 2f", "cqb   qb 0 2f"]
    levels = plate_levels(code)
    last = (BALANCE_CONVERSIONS - 1) * period
    for side in "pn":
        for name, reset in zip(BOTTOMS, RESET):
            node = f"{name}{side}"
            level = levels[node]
            points = [(0.0, reset)]
            for conversion in range(BALANCE_CONVERSIONS):
                start = conversion * period
                final = level
                points += [(start + BALANCE_SETTLE, reset), (start + BALANCE_SETTLE + 1e-9, level)]
                if node == "bot0p" and start == last:
                    final = VREF - level
                    points += [(start + BALANCE_PROBE, level), (start + BALANCE_PROBE + 1e-9, final)]
                points += [(start + BALANCE_RELEASE, final), (start + BALANCE_RELEASE + 1e-9, reset)]
            lines.append(f"v{node} {node} 0 pwl(" + " ".join(f"{t:.4e} {v:g}" for t, v in points) + ")")
        pins = " ".join(f"{name}{side}" for name in BOTTOMS)
        lines.append(f"xdac{side} top{side} {pins} 0 cdac")

    read, probe = last + BALANCE_READ, last + BALANCE_PROBE_READ
    lines += [".control", "set num_threads=1", "save topp topn",
              f"tran 0.1n {last + BALANCE_RELEASE:.4e} 0 2n",
              "let vdiff = v(topp) - v(topn)",
              "let residue = 99", "let probed = 99",
              f"meas tran residue find vdiff at={read:.4e}",
              f"meas tran probed find vdiff at={probe:.4e}",
              "if residue = 99 | probed = 99", '  echo "balance_failures = 1"', "else",
              '  echo "balance_failures = 0"', "end",
              'echo "balance_residue_v = $&residue"', 'echo "balance_probed_v = $&probed"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def balance_point(log, converter, code):
    """Held sample at balance for one deck: the steps of code plus the residue,
    the residue scaled to the asleep array by the probe step."""
    found = figures(log, ("balance_failures", "balance_residue_v", "balance_probed_v"))
    if found["balance_failures"] != 0:
        raise BenchError("a balance run has a failed measure")
    down, up = converter.steps()
    applied = 0.0
    for index, bit in enumerate(range(model.BITS - 1, 0, -1)):
        applied += down[index] if (code >> bit) & 1 else -up[index]
    level = plate_levels(code)["bot0p"]
    expected = (VREF - 2.0 * level) * converter.transfer()[0, 16]
    awake = (found["balance_probed_v"] - found["balance_residue_v"]) / expected
    if not 0.5 < awake < 1.2:
        raise BenchError(f"the probe step reads {awake:.3f} of the asleep step")
    return applied + found["balance_residue_v"] / awake, awake


def balance_fit(volts, held):
    """Coefficients of 1, v, v^2 and v^3 fitted to the held samples at balance."""
    volts = np.asarray(volts, dtype=float)
    held = np.asarray(held, dtype=float)
    if volts.size < 6 or volts.shape != held.shape or not np.all(np.isfinite(held)):
        raise BenchError(f"{held.size} held samples at balance for {volts.size} inputs")
    coefficients = np.polynomial.polynomial.polyfit(volts, held, 3)
    if not 0.9 < coefficients[1] < 1.1:
        raise BenchError(f"the held sample at balance has a gain of {coefficients[1]:.4f}")
    return tuple(float(value) for value in coefficients)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def simulate(root):
    """Every block simulation of the corner."""
    decks = {"array": array_deck(root, False, 1)}
    decks["sampler"] = testbench_deck(root, "fogsar held samples at the corner", "sampler.sp")
    for seed in MISMATCH_SEEDS:
        decks[f"mismatch_{seed}"] = array_deck(root, True, seed)
    decks["offset"] = testbench_deck(root, "fogsar comparator offset and noise at the corner", "offset.sp")
    return run_all(root, decks)


def testbench_deck(root, title, name):
    """A testbench of benches/ under the corner's header and netlist."""
    return "\n".join((title, header(), cells(root), bench_body(os.path.join(root, "benches", name), root))) + "\n"


def run_all(root, decks):
    """Run the decks in order three at a time, the array's first.

    The balance decks need the array's steps to pick their codes, so they
    are queued once the array run is back.
    """
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(run, name, text) for name, text in decks.items()}
        codes = balance_codes(futures["array"].result())
        for index, (volts, code) in enumerate(zip(BALANCE_INPUTS, codes)):
            futures[f"balance_{index}"] = pool.submit(run, f"balance_{index}", balance_deck(root, volts, code))
        return {name: future.result() for name, future in futures.items()}


def balance_codes(array_log):
    """Codes of the balance inputs through the linear array, near balance."""
    capacitors, parasitic = array_nominal(array_log)
    return model.Converter(np.tile(capacitors, (2, 1)), parasitic, vref=VREF).convert_dc(BALANCE_INPUTS)


def build(logs, temperature):
    capacitors, parasitic = array_nominal(logs["array"])
    sigmas = array_sigmas([logs[f"mismatch_{seed}"] for seed in MISMATCH_SEEDS])
    measured = figures(logs["offset"], ("offset_mv", "noise_uv"))
    failures = figures(logs["sampler"], ("measure_failures",))["measure_failures"]
    if failures != 0:
        raise BenchError(f"the sampler run has {failures:g} failed measures")
    held = held_samples(os.path.join(os.environ["SIGNOFF_DIR"], "held.txt"))
    converter = model.Converter(np.tile(capacitors, (2, 1)), parasitic, vref=VREF,
                                offset_v=1e-3 * measured["offset_mv"], noise_v=1e-6 * measured["noise_uv"],
                                temperature_c=temperature, harmonics=harmonics(held))
    converter, miss = with_balance(converter, logs)
    measured["balance_fit_error_lsb"] = miss
    return converter, sigmas, measured


def with_balance(converter, logs):
    """The converter with its held sample at balance fitted to the balance runs,
    and the fit's largest miss in LSB."""
    codes = balance_codes(logs["array"])
    held = np.array([balance_point(logs[f"balance_{index}"], converter, code)[0] for index, code in enumerate(codes)])
    fitted = replace(converter, balance=balance_fit(BALANCE_INPUTS, held))
    miss = np.max(np.abs(fitted.balanced(np.array(BALANCE_INPUTS)) - held)) / fitted.lsb_v()
    return fitted, float(miss)


def balance_line_error(converter, span=max(BALANCE_INPUTS)):
    """Largest distance in LSB of the held sample at balance from its best-fit line."""
    volts = np.linspace(-span, span, 201)
    held = converter.balanced(volts)
    line = np.polynomial.polynomial.polyval(volts, np.polynomial.polynomial.polyfit(volts, held, 1))
    return float(np.max(np.abs(held - line)) / converter.lsb_v())


def write_record(converter, folder):
    """The model's parameters, and its -1 dBFS record for the datasheet's spectrum."""
    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump(converter.parameters(), handle, indent=1)
    held, codes = converter.record_codes(seed=1)
    with open(os.path.join(folder, "model_codes.txt"), "w") as handle:
        handle.write(f"* index held_v code, {model.RECORD_CYCLES} cycles in {model.RECORD_POINTS} points\n")
        for index, (volts, code) in enumerate(zip(held, codes)):
            handle.write(f"{index} {volts:.9f} {code}\n")


def read_run(folder):
    """The converter and corner that one model bench run wrote to its model.json."""
    if not os.path.isdir(folder):
        raise ValueError(f"model run folder {folder} is missing")
    paths = sorted(glob.glob(os.path.join(folder, "spec", "model", "*", "model.json")))
    if len(paths) != 1:
        raise ValueError(f"{folder} holds {len(paths)} model runs, not 1")
    try:
        with open(paths[0]) as handle:
            converter = model.Converter.from_parameters(json.load(handle))
    except (ValueError, TypeError, KeyError) as error:
        raise ValueError(f"{paths[0]}: {error}") from None
    return converter, os.path.basename(os.path.dirname(paths[0]))


def report(converter, sigmas, measured):
    lines = []
    ctot = converter.capacitors.sum(axis=-1).mean()
    lines.append(f"array_gain = {converter.gain():.5f}")
    lines.append(f"ctot_pf = {1e12 * ctot:.4f}")
    lines.append(f"cp_ff = {1e15 * converter.parasitic:.2f}")
    lines.append(f"cp_pct = {100 * converter.parasitic / ctot:.3f}")
    worst = max(group_error(side[:-1]) for side in converter.capacitors)
    lines.append(f"group_error_pct = {100 * worst:.4f}")
    for power, value in enumerate(converter.balance):
        lines.append(f"balance_h{power} = {value:.6g}")
    lines.append(f"balance_fit_error_lsb = {measured['balance_fit_error_lsb']:.4f}")
    lines.append(f"balance_line_error_lsb = {balance_line_error(converter):.4f}")
    for name, sigma in zip(model.GROUPS[:-1], sigmas):
        lines.append(f"sigma_{name}_pct = {100 * sigma:.4f}")
    lines.append(f"offset_mv = {measured['offset_mv']:.3f}")
    lines.append(f"noise_uv = {measured['noise_uv']:.2f}")
    lines.append(f"ktc_uv = {1e6 * converter.kt_c_v():.2f}")
    for order, ratio, phase in converter.harmonics:
        lines.append(f"harmonic_{order}_dbc = {20 * np.log10(max(ratio, 1e-12)):.2f}")
        lines.append(f"harmonic_{order}_deg = {np.degrees(phase):.1f}")
    for name, value in converter.noise_lsb().items():
        lines.append(f"{name.replace(' ', '_').replace('/', '').lower()}_lsb = {value:.4f}")

    record = converter.figures(seed=1)
    lines.append(f"enob_bits = {record['enob_bits']:.4f}")
    lines.append(f"sndr_db = {record['sndr_db']:.3f}")
    lines.append(f"sfdr_db = {record['sfdr_db']:.3f}")
    for name, value in model.yield_figures(converter, sigmas).items():
        lines.append(f"{name} = {value:.4f}")
    return lines


def prepare():
    """The project root and the run folder, with the run folder's .spiceinit written."""
    environment()
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{root}' )\n")
    return root, folder


def main():
    try:
        root, folder = prepare()
        logs = simulate(root)
        converter, sigmas, measured = build(logs, float(os.environ["SIGNOFF_TEMP"]))
        write_record(converter, folder)
        for line in report(converter, sigmas, measured):
            print(line, flush=True)
    except (BenchError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
