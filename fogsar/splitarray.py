# ----------------------------------------------------------------------------
# splitarray.py   split-array steps, code edges and coherent record
# ----------------------------------------------------------------------------
"""Constants and conversion of the split array, shared by the behavioural
model and the ENOB-yield analysis."""
import numpy as np

from fogsar import measure

BITS = 10

# coherent record, coprime cycles
RECORD_POINTS = 16384
RECORD_CYCLES = 7937
LEVEL_DBFS = -1.0

# split array, one side: half groups from weight 256 down, LSB unit, dummy
SPLIT_HALVES = (128, 64, 32, 16, 8, 4, 2, 1)
SPLIT_UNITS = 512


def split_steps(moves):
    """Down and up steps from each group's top-plate move, shape (..., 2, 18)."""
    plus, minus = moves[..., 0, :], moves[..., 1, :]
    down = np.concatenate((plus[..., 0:16:2] + minus[..., 1:16:2], plus[..., 16:17]), axis=-1)
    up = np.concatenate((plus[..., 1:16:2] + minus[..., 0:16:2], minus[..., 16:17]), axis=-1)
    return down, up


def code_edges(down, up):
    """Input at the lower edge of codes 1 .. 1023, in the unit of the steps.

    The edge of a code is the threshold of its lowest set bit's decision.
    """
    codes = np.arange(1, 1 << BITS)
    lowest = np.array([int(code & -code).bit_length() - 1 for code in codes])
    edges = np.zeros(np.shape(down)[:-1] + (codes.size,))
    for index, bit in enumerate(range(BITS - 1, 0, -1)):
        taken = (codes >> bit) & 1
        applied = bit > lowest
        edges += applied * np.where(taken, down[..., index : index + 1], -up[..., index : index + 1])
    return edges


def convert_split(held, down, up, offset=0.0, noise=0.0, rng=None):
    """SAR conversion of held differential samples through split-array steps.

    held and the steps share one unit. Each decision compares the residue
    plus the comparator's offset and a fresh noise draw with zero.
    """
    residue = np.array(held, dtype=float)
    codes = np.zeros(residue.shape, dtype=np.int64)
    for index, bit in enumerate(range(BITS - 1, -1, -1)):
        decision = residue + offset
        if noise > 0.0:
            decision = decision + noise * rng.standard_normal(residue.shape)
        higher = decision > 0.0
        codes += higher.astype(np.int64) << bit
        if bit:
            residue -= np.where(higher, down[..., index : index + 1], -up[..., index : index + 1])
    return codes


def record_enob(codes):
    """ENOB of each row of coherent codes at the record's own level."""
    power = measure.power_spectrum(codes)
    return (measure.sndr_of_power(power, RECORD_CYCLES) - 1.76) / 6.02
