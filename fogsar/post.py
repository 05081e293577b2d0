# ----------------------------------------------------------------------------
# post.py   figures from the bench runs
# ----------------------------------------------------------------------------
import os
import pathlib
import sys

import numpy as np

from fogsar import devices, measure

SAMPLER_CYCLES = 31
SAMPLER_POINTS = 64


def _run_file(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise SystemExit(f"post: {path} is missing")
    return path


def _table(path, columns):
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            if len(fields) != columns:
                raise SystemExit(f"post: {path}:{number} has {len(fields)} fields, not {columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise SystemExit(f"post: {path}:{number} is not numeric")
    return np.array(rows)


# Devices rated by the device-voltage measure: the pair and the booster, as
# each deck instantiates them, from their schematics. The extracted pair
# matches these devices one for one.
RATED_INSTANCES = ("xpair", "xboost")
RATED_SCHEMATICS = ("analog/bootswitch_pair.spice", "analog/bootswitch.spice",
                    "analog/clkboost.spice")


def rated_devices(deck):
    """The rated devices of a deck, their nets named as the deck names them."""
    cells = devices.subcircuits(*(pathlib.Path(name).read_text() for name in RATED_SCHEMATICS))
    deck_text = pathlib.Path(deck).read_text()
    rated = []
    for name in RATED_INSTANCES:
        nodes, cell = devices.instance(deck_text, name)
        rated += devices.flat_devices(cells, name, nodes, cell)
    return rated


def device_voltages(deck, pairs_path, report_path):
    """device_v_max of the 1.8 V devices and thick_device_v_max of the others."""
    try:
        stresses = devices.stresses(rated_devices(deck), devices.pair_maxima(pairs_path))
    except (OSError, ValueError) as error:
        raise SystemExit(f"post: {error}") from None

    with open(report_path, "w") as report:
        report.write("* device  model  largest V  rating V  terminals\n")
        for stress in sorted(stresses, key=lambda item: -item.volts):
            report.write(f"{stress.device.name}  {stress.device.model}  {stress.volts:.4f}  "
                         f"{stress.device.rating_v:.2f}  {stress.pair[0]} {stress.pair[1]}\n")
    lines = []
    thin = devices.worst(stresses, thin=True)
    if thin is None:
        raise SystemExit("post: no 1.8 V device to rate")
    lines.append(f"device_v_max = {thin.volts:.4f}")
    thick = devices.worst(stresses, thin=False)
    if thick is not None:
        lines.append(f"thick_device_v_max = {thick.volts:.4f}")
    return lines


def sampler():
    held = _table(_run_file("held.txt"), 2)
    if len(held) != SAMPLER_POINTS:
        raise SystemExit(f"post: held.txt has {len(held)} samples, not {SAMPLER_POINTS}")
    print(f"sfdr_db = {measure.sfdr_db(held[:, 1], SAMPLER_CYCLES):.3f}")
    rated("benches/sampler.sp")


def startup():
    rated("benches/startup.sp")


def rated(deck):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for line in device_voltages(deck, _run_file("device_pairs.txt"),
                                os.path.join(folder, "device_v.txt")):
        print(line)


CONVERSIONS = 9


def convert_codes(path):
    """Inputs in volts and whole codes of the convert deck's codes.txt, every conversion valid."""
    if not os.path.isfile(path):
        raise ValueError(f"{path} is missing")
    try:
        table = _table(path, 4)
    except SystemExit as error:
        raise ValueError(str(error).removeprefix("post: ")) from None
    if len(table) != CONVERSIONS:
        raise ValueError(f"{path} has {len(table)} conversions, not {CONVERSIONS}")
    if not np.all(table[:, 3] == 1):
        raise ValueError(f"{path}: valid was low at a conversion")
    codes = table[:, 2]
    if np.any(codes != np.round(codes)) or np.any((codes < 0) | (codes > 1023)):
        raise ValueError(f"{path}: a code is not a whole number from 0 to 1023")
    return table[:, 1], codes.astype(int)


def convert():
    try:
        inputs, codes = convert_codes(_run_file("codes.txt"))
    except ValueError as error:
        raise SystemExit(f"post: {error}") from None
    fit = measure.line_fit(inputs, codes)
    print(f"inl_lsb = {abs(fit.inl_lsb):.4f}")
    print(f"worst_code_error_lsb = {fit.inl_lsb:.4f}")
    print(f"gain_codes_per_v = {fit.gain:.3f}")
    print(f"offset_codes = {fit.offset:.3f}")


BENCHES = {"sampler": sampler, "startup": startup, "convert": convert}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m fogsar.post {{{'|'.join(BENCHES)}}}")
    BENCHES[argv[0]]()


if __name__ == "__main__":
    main(sys.argv[1:])
