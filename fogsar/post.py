# ----------------------------------------------------------------------------
# post.py   figures from the bench runs
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

from fogsar import measure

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


def sampler():
    held = _table(_run_file("held.txt"), 2)
    if len(held) != SAMPLER_POINTS:
        raise SystemExit(f"post: held.txt has {len(held)} samples, not {SAMPLER_POINTS}")
    print(f"sfdr_db = {measure.sfdr_db(held[:, 1], SAMPLER_CYCLES):.3f}")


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


BENCHES = {"sampler": sampler, "convert": convert}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m fogsar.post {{{'|'.join(BENCHES)}}}")
    BENCHES[argv[0]]()


if __name__ == "__main__":
    main(sys.argv[1:])
