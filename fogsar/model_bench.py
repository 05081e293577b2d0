# ----------------------------------------------------------------------------
# model_bench.py   block simulations at the corner, then the model
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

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

# cells that the netlist supplies, so the benches' own includes of them are dropped
NETLIST_CELLS = ("bootswitch", "bootswitch_pair", "clkboost", "cdac", "refsw", "preamp", "latch")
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


def cells(root):
    return "\n".join((
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        f".include {root}/analog/comparator.spice",
    ))


def bench_body(path, root):
    """A bench deck of the project without its title and its own copies of the cells.

    The extracted pair is flat, so a probe xpair.xp.gate becomes xpair.xp_gate.
    """
    with open(path) as handle:
        lines = handle.read().splitlines()[1:]
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        extracted = "xp_gate" in handle.read()
    body = []
    for line in lines:
        include = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if include:
            name = os.path.basename(include.group(1))
            if name.endswith(".spice") and name[:-6] in NETLIST_CELLS or "sky130_fd_sc_hd" in name \
                    or name == "comparator.spice":
                continue
        line = line.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk")).replace("$ROOT", root)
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


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def simulate(root):
    """Every block simulation of the corner, three at a time."""
    decks = {"array": array_deck(root, False, 1)}
    for seed in MISMATCH_SEEDS:
        decks[f"mismatch_{seed}"] = array_deck(root, True, seed)
    decks["offset"] = "\n".join(("fogsar comparator offset and noise at the corner", header(), cells(root),
                                 bench_body(os.path.join(root, "benches", "offset.sp"), root))) + "\n"
    decks["sampler"] = "\n".join(("fogsar held samples at the corner", header(), cells(root),
                                  bench_body(os.path.join(root, "benches", "sampler.sp"), root))) + "\n"

    order = ["sampler"] + [name for name in decks if name != "sampler"]
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(run, name, decks[name]) for name in order}
        return {name: future.result() for name, future in futures.items()}


def build(logs, temperature):
    capacitors, parasitic = array_nominal(logs["array"])
    sigmas = array_sigmas([logs[f"mismatch_{seed}"] for seed in MISMATCH_SEEDS])
    comparator = figures(logs["offset"], ("offset_mv", "noise_uv"))
    failures = figures(logs["sampler"], ("measure_failures",))["measure_failures"]
    if failures != 0:
        raise BenchError(f"the sampler run has {failures:g} failed measures")
    held = held_samples(os.path.join(os.environ["SIGNOFF_DIR"], "held.txt"))
    converter = model.Converter(np.tile(capacitors, (2, 1)), parasitic, vref=VREF,
                                offset_v=1e-3 * comparator["offset_mv"], noise_v=1e-6 * comparator["noise_uv"],
                                temperature_c=temperature, harmonics=harmonics(held))
    return converter, sigmas, comparator


def report(converter, sigmas, comparator):
    lines = []
    ctot = converter.capacitors.sum(axis=-1).mean()
    lines.append(f"array_gain = {converter.gain():.5f}")
    lines.append(f"ctot_pf = {1e12 * ctot:.4f}")
    lines.append(f"cp_ff = {1e15 * converter.parasitic:.2f}")
    for name, sigma in zip(model.GROUPS[:-1], sigmas):
        lines.append(f"sigma_{name}_pct = {100 * sigma:.4f}")
    lines.append(f"offset_mv = {comparator['offset_mv']:.3f}")
    lines.append(f"noise_uv = {comparator['noise_uv']:.2f}")
    lines.append(f"ktc_uv = {1e6 * converter.kt_c_v():.2f}")
    for order, ratio, phase in converter.harmonics:
        lines.append(f"harmonic_{order}_dbc = {20 * np.log10(max(ratio, 1e-12)):.2f}")
        lines.append(f"harmonic_{order}_deg = {np.degrees(phase):.1f}")
    for name, value in converter.noise_lsb().items():
        lines.append(f"{name.replace(' ', '_').replace('/', '').lower()}_lsb = {value:.4f}")

    record = converter.figures(seed=1)
    lines.append(f"enob_bits = {record['enob_bits']:.4f}")
    lines.append(f"sndr_db = {record['sndr_db']:.3f}")
    for name, value in model.yield_figures(converter, sigmas).items():
        lines.append(f"{name} = {value:.4f}")
    return lines


def main():
    try:
        environment()
        root = os.getcwd()
        folder = os.environ["SIGNOFF_DIR"]
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{root}' )\n")
        logs = simulate(root)
        converter, sigmas, comparator = build(logs, float(os.environ["SIGNOFF_TEMP"]))
        for line in report(converter, sigmas, comparator):
            print(line, flush=True)
    except (BenchError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
