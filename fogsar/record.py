# ----------------------------------------------------------------------------
# record.py   transistor record against the model, code by code
# ----------------------------------------------------------------------------
import glob
import os
import re
import sys

import numpy as np

from fogsar import model_bench
from fogsar.measure import sndr_db
from fogsar.splitarray import BITS, LEVEL_DBFS

POINTS = 64
CYCLES = 31
SAMPLE_RATE = 1e6
TONE_HZ = SAMPLE_RATE * CYCLES / POINTS
FULL_SCALE_V = 0.8
AMPLITUDE_V = FULL_SCALE_V * 10.0 ** (LEVEL_DBFS / 20.0)
PHASE = np.pi / POINTS
LSB_V = 2.0 * FULL_SCALE_V / 2 ** BITS

TAG = "record_sample"
FIELDS = 7
INPUT_TOLERANCE_LSB = 0.05
EDGE_TOLERANCE_S = 100e-12
TABLE = "record.txt"


class RecordError(Exception):
    pass


# ----------------------------------------------------------------------------
# Record points
# ----------------------------------------------------------------------------
def angles(lags_s=0.0):
    """Phase of the input tone at each point, each sampling edge's lag included."""
    index = np.arange(POINTS)
    return 2.0 * np.pi * CYCLES * index / POINTS + PHASE + 2.0 * np.pi * TONE_HZ * np.asarray(lags_s, dtype=float)


def ideal_codes():
    """Codes of an ideal 10-bit quantiser at the record's points, edges at whole LSBs."""
    volts = AMPLITUDE_V * np.cos(angles())
    return np.clip(np.ceil(volts / LSB_V) + 2 ** (BITS - 1) - 1, 0, 2 ** BITS - 1).astype(int)


# ----------------------------------------------------------------------------
# Segment logs
# ----------------------------------------------------------------------------
def read_log(path):
    """The rows of one segment's log, after its own checks.

    Each row is index, segment, input in uV, code, valid, edge lag in ps and
    sample_b lag in ps.
    """
    if not os.path.isfile(path):
        raise RecordError(f"{path} is missing")
    with open(path) as handle:
        text = handle.read()

    failures = re.findall(r"(?m)^measure_failures = (\S+)\s*$", text)
    if len(failures) != 1:
        raise RecordError(f"{path} prints measure_failures {len(failures)} times, not once")
    if failures[0] not in ("0", "0.0"):
        raise RecordError(f"{path} has measure_failures = {failures[0]}")

    try:
        rows = model_bench.table(text, TAG, FIELDS)
    except model_bench.BenchError as error:
        raise RecordError(f"{path}: {error}") from None
    for index, segment, _, code, valid, _, _ in rows:
        if any(value != round(value) for value in (index, segment, code)):
            raise RecordError(f"{path}: index, segment and code must be whole numbers")
        if not 0 <= code < 2 ** BITS:
            raise RecordError(f"{path}: code {code:g} is outside 0 to {2 ** BITS - 1}")
        if valid != 1:
            raise RecordError(f"{path}: valid was low at index {index:g}")
    return rows


def folder_segment(name):
    """Corner and segment from a run folder's name, such as tt_segment_3.0."""
    match = re.fullmatch(r"(.+)_segment_(\d+)(?:\.0+)?", name)
    if not match:
        raise RecordError(f"run folder {name} does not name its segment")
    return match[1], int(match[2])


def collect(folder):
    """Inputs, codes and edge lags of the 64 points in order, and the corner."""
    if not os.path.isdir(folder):
        raise RecordError(f"run folder {folder} is missing")
    runs = sorted(glob.glob(os.path.join(folder, "spec", "record", "*")))
    if not runs:
        raise RecordError(f"{folder} holds no record segments")

    corners, segments = set(), {}
    for run in runs:
        corner, segment = folder_segment(os.path.basename(run))
        rows = read_log(os.path.join(run, "run.log"))
        printed = set(rows[:, 1].astype(int))
        if printed != {segment}:
            raise RecordError(f"{run} is segment {segment} but prints segment {sorted(printed)}")
        corners.add(corner)
        segments[segment] = rows
    if len(corners) != 1:
        raise RecordError(f"{folder} holds segments of corners {sorted(corners)}")

    # equal segments of consecutive points
    sizes = {len(rows) for rows in segments.values()}
    if len(sizes) != 1 or sorted(segments) != list(range(len(segments))):
        raise RecordError(f"{folder} holds segments {sorted(segments)} of {sorted(sizes)} points")
    size, = sizes
    for segment, rows in segments.items():
        expected = size * segment + np.arange(size)
        if not np.array_equal(rows[:, 0], expected):
            raise RecordError(f"segment {segment} holds indices {rows[:, 0].astype(int).tolist()}, "
                              f"not {expected[0]} to {expected[-1]}")
    rows = np.concatenate([segments[segment] for segment in sorted(segments)])
    if len(rows) != POINTS:
        raise RecordError(f"{folder} holds {len(rows)} points, not {POINTS}")

    inputs = 1e-6 * rows[:, 2]
    codes = rows[:, 3].astype(int)
    edge_lags = 1e-12 * rows[:, 5]
    sample_b_lags = 1e-12 * rows[:, 6]
    check_alignment(inputs, edge_lags)
    corner, = corners
    return inputs, codes, edge_lags, sample_b_lags, corner


def check_alignment(inputs, edge_lags):
    """Each sampling edge near its point's instant, and the source there at the point's value."""
    worst = int(np.argmax(np.abs(edge_lags)))
    if abs(edge_lags[worst]) > EDGE_TOLERANCE_S:
        raise RecordError(f"the sampling edge of point {worst} lags its instant by {1e12 * edge_lags[worst]:.0f} ps")
    miss = (inputs - AMPLITUDE_V * np.cos(angles(edge_lags))) / LSB_V
    worst = int(np.argmax(np.abs(miss)))
    if abs(miss[worst]) > INPUT_TOLERANCE_LSB:
        raise RecordError(f"point {worst} was sampled at {inputs[worst]:+.6f} V, "
                          f"{miss[worst]:+.2f} LSB off the record's tone")


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------
def model_codes(converter, edge_lags):
    """Codes of the record's points through the model's sampler and array, no noise."""
    return converter.convert_held(converter.held(AMPLITUDE_V, angles(edge_lags)), rng=None)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
def differences(codes, reference):
    """Codes less the reference, the count beyond 1 LSB, and the largest one with its index."""
    step = np.asarray(codes, dtype=int) - np.asarray(reference, dtype=int)
    worst = int(np.argmax(np.abs(step)))
    return step, int(np.sum(np.abs(step) > 1)), int(step[worst]), worst


def enob(sndr):
    return (sndr - 1.76) / 6.02


def tone_lag_s(codes):
    """Delay of the codes' tone behind the input at the nominal instants, positive when late."""
    angle = angles()
    basis = np.column_stack((np.ones(POINTS), np.cos(angle), np.sin(angle)))
    _, in_phase, quadrature = np.linalg.lstsq(basis, np.asarray(codes, dtype=float), rcond=None)[0]
    return float(np.arctan2(-quadrature, in_phase) / (2.0 * np.pi * TONE_HZ))


def report(folder, model_folder):
    inputs, codes, edge_lags, sample_b_lags, corner = collect(folder)
    converter, model_corner = model_bench.read_run(model_folder)
    if model_corner != corner:
        raise RecordError(f"the record is at {corner} but the model at {model_corner}")
    estimates = model_codes(converter, edge_lags)
    step, beyond, largest, worst = differences(codes, estimates)

    lines = ["* index input_v code model_code difference"]
    for row in zip(range(POINTS), inputs, codes, estimates, step):
        lines.append("{:2d} {:+.6f} {:4d} {:4d} {:+d}".format(*row))
    table = "\n".join(lines) + "\n"
    with open(os.path.join(folder, TABLE), "w") as handle:
        handle.write(table)
    print(table, end="")

    figures = {"transistor": sndr_db(codes, CYCLES), "model": sndr_db(estimates, CYCLES),
               "ideal": sndr_db(ideal_codes(), CYCLES)}
    print(f"corner = {corner}")
    for name, sndr in figures.items():
        print(f"{name}_sndr_db = {sndr:.3f}")
        print(f"{name}_enob_bits = {enob(sndr):.3f}")
    print(f"codes_differing = {int(np.count_nonzero(step))}")
    print(f"codes_beyond_1lsb = {beyond}")
    print(f"largest_difference_lsb = {largest:+d}")
    print(f"largest_difference_index = {worst}")
    print(f"edge_lag_mean_ps = {1e12 * np.mean(edge_lags):.1f}")
    print(f"sample_b_lag_mean_ps = {1e12 * np.mean(sample_b_lags):.1f}")
    print(f"transistor_tone_lag_ps = {1e12 * tone_lag_s(codes):.0f}")
    print(f"model_tone_lag_ps = {1e12 * tone_lag_s(estimates):.0f}")
    return step


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m fogsar.record SEGMENT_FOLDER MODEL_FOLDER")
    try:
        report(argv[0], argv[1])
    except (RecordError, ValueError) as error:
        raise SystemExit(f"record: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
