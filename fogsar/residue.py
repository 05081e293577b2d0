# ----------------------------------------------------------------------------
# residue.py   residues of the DR1 residue run
# ----------------------------------------------------------------------------
import glob
import os
import sys

import numpy as np

from fogsar import measure
from fogsar.post import _table

BLOCKS = 3
CONVERSIONS = 8
COLUMNS = 5
INPUTS = 21
NEAR_ZERO_V = 0.045


def _blocks(folder):
    paths = sorted(glob.glob(os.path.join(folder, "spec", "residue", "*", "codes.txt")))
    if len(paths) != BLOCKS:
        raise SystemExit(f"residue: {folder} holds {len(paths)} blocks, not {BLOCKS}")
    tables = []
    for path in paths:
        table = _table(path, COLUMNS)
        if len(table) != CONVERSIONS:
            raise SystemExit(f"residue: {path} has {len(table)} conversions, not {CONVERSIONS}")
        if not np.all(table[:, 3] == 1):
            raise SystemExit(f"residue: valid was low at a conversion in {path}")
        tables.append(table)
    return tables


def collect(folder):
    """Inputs, codes and remainders of the run, the repeated first conversions apart."""
    tables = _blocks(folder)

    # conversion 0 of each block repeats conversion 1, the first after reset
    first_step = max(abs(table[0, 2] - table[1, 2]) for table in tables)
    rows = np.concatenate([table[1:] for table in tables])
    rows = rows[np.argsort(rows[:, 1])]
    if len(np.unique(np.round(rows[:, 1], 6))) != INPUTS:
        raise SystemExit(f"residue: the blocks do not hold {INPUTS} distinct inputs")
    return rows[:, 1], rows[:, 2], rows[:, 4], first_step


def report(folder):
    inputs, codes, remainders, first_step = collect(folder)
    residual, gain, offset = measure.line_residues(inputs, codes)
    fine = measure.remainder_codes(codes, remainders, gain)
    fine_residual, fine_gain, fine_offset = measure.line_residues(inputs, fine)
    near = np.abs(inputs) < NEAR_ZERO_V

    lines = ["* input_v code residue_lsb remainder_code remainder_residue_lsb"]
    for row in zip(inputs, codes, residual, fine, fine_residual):
        lines.append("{:+.3f} {:4.0f} {:+.3f} {:9.3f} {:+.3f}".format(*row))
    table = "\n".join(lines) + "\n"
    with open(os.path.join(folder, "residues.txt"), "w") as handle:
        handle.write(table)
    print(table, end="")

    print(f"residue_max_lsb = {np.max(np.abs(residual)):.4f}")
    print(f"residue_near_zero_max_lsb = {np.max(np.abs(residual[near])):.4f}")
    print(f"remainder_residue_max_lsb = {np.max(np.abs(fine_residual)):.4f}")
    print(f"remainder_residue_near_zero_max_lsb = {np.max(np.abs(fine_residual[near])):.4f}")
    print(f"gain_codes_per_v = {gain:.3f}")
    print(f"offset_codes = {offset:.3f}")
    print(f"remainder_gain_codes_per_v = {fine_gain:.3f}")
    print(f"remainder_offset_codes = {fine_offset:.3f}")
    print(f"first_conversion_step_codes = {first_step:.0f}")


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m fogsar.residue RUN_FOLDER")
    report(argv[0])


if __name__ == "__main__":
    main(sys.argv[1:])
