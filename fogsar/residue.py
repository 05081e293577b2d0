# ----------------------------------------------------------------------------
# residue.py   residues and overrange codes of the residue run
# ----------------------------------------------------------------------------
import glob
import os
import sys

import numpy as np

from fogsar import measure, model_bench
from fogsar.post import _table

BLOCKS = 5
CONVERSIONS = 8
COLUMNS = 8
INPUTS = 35
NEAR_ZERO_V = 0.045
FULL_CODE = 1023


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------
def _blocks(folder, count):
    paths = sorted(glob.glob(os.path.join(folder, "spec", "residue", "*", "codes.txt")))
    if len(paths) != count:
        raise SystemExit(f"residue: {folder} holds {len(paths)} blocks, not {count}")
    tables = []
    for path in paths:
        table = _table(path, COLUMNS)
        if len(table) != CONVERSIONS:
            raise SystemExit(f"residue: {path} has {len(table)} conversions, not {CONVERSIONS}")
        if not np.all(table[:, 3] == 1):
            raise SystemExit(f"residue: valid was low at a conversion in {path}")
        tables.append(table)
    return tables


def collect(folder, count=BLOCKS, inputs=INPUTS):
    """Rows of the run sorted by input, without the repeated first conversions.

    Conversion 0 of each block repeats the input of conversion 1, so it is
    left out and only the largest code step between the two is returned.
    """
    tables = _blocks(folder, count)
    first_step = max(abs(table[0, 2] - table[1, 2]) for table in tables)
    rows = np.concatenate([table[1:] for table in tables])
    rows = rows[np.argsort(rows[:, 1])]
    if len(np.unique(np.round(rows[:, 1], 6))) != inputs:
        raise SystemExit(f"residue: the blocks do not hold {inputs} distinct inputs")
    return rows, first_step


# ----------------------------------------------------------------------------
# Residue run
# ----------------------------------------------------------------------------
def lsb_step(steps):
    """Mean size in volts of the last plate step, one LSB on the awake top plates."""
    size = np.abs(np.asarray(steps, dtype=float))
    mean = float(np.mean(size))
    if mean <= 0.0 or np.min(size) < 0.5 * mean or np.max(size) > 1.5 * mean:
        raise SystemExit(f"residue: the last plate steps run from {np.min(size):.3e} "
                         f"to {np.max(size):.3e} V, not one LSB each")
    return mean, float(np.max(size) - np.min(size))


def report(folder):
    rows, first_step = collect(folder)
    inputs, codes, remainders = rows[:, 1], rows[:, 2], rows[:, 4]
    residual, gain, offset = measure.line_residues(inputs, codes)
    step, step_spread = lsb_step(rows[:, 5])
    fine = measure.remainder_codes(codes, remainders, 1.0 / step)
    fine_residual, fine_gain, fine_offset = measure.line_residues(inputs, fine)
    near = np.abs(inputs) < NEAR_ZERO_V

    # The waking preamplifier shifts the held difference. Its part off a line
    # is what it would convert if the charge did not return at balance.
    wake = (rows[:, 7] - rows[:, 6]) * gain
    wake_residual, wake_slope, _ = measure.line_residues(inputs, wake)

    lines = ["* input_v code residue_lsb remainder_code remainder_residue_lsb wake_shift_lsb"]
    for row in zip(inputs, codes, residual, fine, fine_residual, wake):
        lines.append("{:+.5f} {:4.0f} {:+.3f} {:9.3f} {:+.3f} {:+.3f}".format(*row))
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
    print(f"lsb_step_mv = {step * 1e3:.4f}")
    print(f"lsb_step_spread_mv = {step_spread * 1e3:.4f}")
    print(f"awake_lsb_ratio = {step * fine_gain:.4f}")
    print(f"wake_shift_max_lsb = {np.max(np.abs(wake)):.4f}")
    print(f"wake_shift_slope_lsb_per_v = {wake_slope:.3f}")
    print(f"wake_shift_off_line_max_lsb = {np.max(np.abs(wake_residual)):.4f}")
    print(f"first_conversion_step_codes = {first_step:.0f}")
    return gain, offset


# ----------------------------------------------------------------------------
# Overrange block
# ----------------------------------------------------------------------------
def overrange(folder, gain, offset):
    """Codes beyond full scale, and the input range that the line gives.

    An input beyond the range must give code 0 or 1023. Any other code is
    counted as a wrap.
    """
    rows, _ = collect(folder, count=1, inputs=CONVERSIONS - 1)
    low = -offset / gain
    high = (FULL_CODE - offset) / gain
    wraps = 0
    print("* input_v code")
    for volts, code in zip(rows[:, 1], rows[:, 2]):
        print(f"{volts:+.3f} {code:4.0f}")
        if (volts < low and code != 0) or (volts > high and code != FULL_CODE):
            wraps += 1
    print(f"range_low_v = {low:.4f}")
    print(f"range_high_v = {high:.4f}")
    print(f"overrange_wraps = {wraps}")
    return wraps


# ----------------------------------------------------------------------------
# Residue run through the model
# ----------------------------------------------------------------------------
def load_model(folder):
    """The converter that a model bench run wrote, from its model.json."""
    try:
        return model_bench.read_run(folder)[0]
    except ValueError as error:
        raise SystemExit(f"residue: {error}") from None


def against_model(folder, model_folder):
    """Codes of the residue inputs on transistors and through the model, no noise."""
    rows, _ = collect(folder)
    inputs, codes = rows[:, 1], rows[:, 2].astype(int)
    converter = load_model(model_folder)
    estimates = converter.convert_dc(inputs)
    difference = estimates - codes
    print("* input_v code model_code difference")
    for volts, code, estimate, step in zip(inputs, codes, estimates, difference):
        print(f"{volts:+.3f} {code:4d} {estimate:4d} {step:+d}")
    model_residual, model_gain, model_offset = measure.line_residues(inputs, estimates)
    print(f"model_code_error_max_lsb = {np.max(np.abs(difference))}")
    print(f"model_code_error_mean_lsb = {np.mean(difference):.3f}")
    print(f"model_residue_max_lsb = {np.max(np.abs(model_residual)):.4f}")
    print(f"model_gain_codes_per_v = {model_gain:.3f}")
    print(f"model_offset_codes = {model_offset:.3f}")
    return difference


def main(argv):
    if len(argv) == 3 and argv[0] == "--model":
        against_model(argv[1], argv[2])
        return
    if len(argv) not in (1, 2):
        raise SystemExit("usage: python3 -m fogsar.residue RESIDUE_FOLDER [OVERRANGE_FOLDER]\n"
                         "       python3 -m fogsar.residue --model RESIDUE_FOLDER MODEL_FOLDER")
    gain, offset = report(argv[0])
    if len(argv) == 2 and overrange(argv[1], gain, offset):
        raise SystemExit("residue: an input beyond full scale did not give 0 or 1023")


if __name__ == "__main__":
    main(sys.argv[1:])
