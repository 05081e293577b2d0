# ----------------------------------------------------------------------------
# enob_yield.py   ENOB and yield of binary arrays under mismatch
# ----------------------------------------------------------------------------
"""ENOB-yield analysis of Fredenburg and Flynn, "Statistical Analysis of ENOB
and Yield in Binary Weighted ADCs and DACs With Random Element Mismatch".

Every figure is on one basis. ENOB is (SNDR - 1.76)/6.02 with SNDR taken at
the tone's own level (-1 dBFS), so a converter passes when the mismatch power
X stays below 4^(N - ENOB_MIN + level/6.02) - 1 less the added noise. X and
every added noise power are in units of LSB^2/12, as X is in eq. (30). The
paper's Section V divides added noise by LSB^2/4 instead, which undercounts
it three times.

The paper's terms (29) describe its conventional array, in which both
directions of a bit share one error. In the split array the two directions
of a bit switch different half groups, so they carry independent errors.
The split array's terms are derived from its half-group structure, not
fitted. The code edges are linear in the group draws to first order, so the
sine-weighted INL power left after the best-fit gain and offset is a
quadratic form in the draws. The eigenvalues of that form are the means of
independent chi-square terms that take the place of the paper's eta_i, and
their sum is about 3.6 times the eq. (29) sum at the same unit sigma and
-1 dBFS. The same derivation applied to the paper's array reads about 11%
above eq. (29) at -1 dBFS, because alpha was derived for a full-scale tone.

The sampler's harmonics are a distortion, not a noise. A memoryless third
harmonic adds to the third harmonic of each instance's INL with a sign that
the instance sets, which widens the tail of X though not its mean. The
structure terms can carry it as a noncentrality of each term.
"""
from collections import namedtuple

import numpy as np
from scipy import optimize, special, stats

from fogsar import measure, splitarray
from fogsar.splitarray import (LEVEL_DBFS, RECORD_CYCLES, RECORD_POINTS, SPLIT_HALVES, SPLIT_UNITS,
                               code_edges, convert_split, record_enob)

ALPHA = 3.0 * (4.0 - np.pi) / np.pi     # (44)

# compact yield fit, (39)
SHAPE = 7.944
SCALE = 13.146

# added noise at -1 dBFS, LSB rms
NOISE_BUDGET = {
    "sampler harmonics":      0.22,
    "comparator":             0.10,
    "settling and reference": 0.10,
    "kT/C":                   0.035,
}

SPLIT_BITS = 10


# ----------------------------------------------------------------------------
# ENOB of one array
# ----------------------------------------------------------------------------
def bit_weights(n_bits):
    """Weights 2^(i-1) of gamma_1 .. gamma_(N-1), with 1 for gamma_0."""
    return np.concatenate(([1.0], 2.0 ** np.arange(n_bits - 1)))


def enob_exact(gammas, alpha=ALPHA):
    """ENOB of a differential array from gamma_0 .. gamma_(N-1)."""
    gamma = np.asarray(gammas, dtype=float)
    n_bits = gamma.shape[-1]
    power = 3.0 * alpha * np.sum((bit_weights(n_bits) * gamma) ** 2, axis=-1)    # (20), (21)
    return n_bits - np.log(1.0 + power) / np.log(4.0)


def gamma_sigmas(n_bits, sigma_unit):
    """Sigma of the composite gamma_i, i = 0 .. N-1."""
    index = np.concatenate(([1], np.arange(1, n_bits)))
    return np.sqrt(2.0 ** -index - 2.0 ** -n_bits) * sigma_unit       # (28)


def eta_terms(n_bits, sigma_unit, alpha=ALPHA):
    """Mean of each chi-square term eta_i of the conventional array."""
    index = np.concatenate(([1], np.arange(1, n_bits)))
    return 0.75 * alpha * (2.0 ** index - 2.0 ** (2 * index - n_bits)) * sigma_unit ** 2   # (29)


# ----------------------------------------------------------------------------
# Basis and moments
# ----------------------------------------------------------------------------
def noise_power(noise_lsb=None):
    """Added noise power in LSB^2/12 from rms figures in LSB."""
    if noise_lsb is None:
        return 0.0
    rms = np.asarray(list(noise_lsb.values()) if isinstance(noise_lsb, dict) else noise_lsb)
    return float(12.0 * np.sum(rms ** 2))


def threshold(n_bits, enob_min, level_dbfs=LEVEL_DBFS, noise_lsb=None):
    """Largest mismatch power X that still reaches enob_min."""
    bound = 4.0 ** (n_bits - enob_min + level_dbfs / 6.02) - 1.0      # (34)
    return bound - noise_power(noise_lsb)


def enob_mean(n_bits, terms, level_dbfs=LEVEL_DBFS, noise_lsb=None):
    """Expected ENOB from the Taylor expansion, terms treated as independent."""
    terms = np.asarray(terms, dtype=float)
    mean = terms.sum() + noise_power(noise_lsb)
    variance = 2.0 * np.sum(terms ** 2)
    enob = n_bits - np.log(1.0 + mean) / np.log(4.0) \
        + variance / (2.0 * np.log(4.0) * (1.0 + mean) ** 2)           # (32)
    return enob + level_dbfs / 6.02


def enob_variance(terms, noise_lsb=None):
    """Variance of ENOB from the Taylor expansion."""
    terms = np.asarray(terms, dtype=float)
    mean = terms.sum() + noise_power(noise_lsb)
    variance = 2.0 * np.sum(terms ** 2)
    return variance / (np.log(4.0) * (1.0 + mean)) ** 2                 # (33)


# ----------------------------------------------------------------------------
# Yield
# ----------------------------------------------------------------------------
def yield_convolved(terms, bound, noncentral=None, points=1 << 15):
    """P(X < bound) for X a sum of independent terms, each its mean times chi2(1).

    The densities are singular at zero, so each term is binned as the mass of
    its CDF around every grid point and the masses are convolved (45). Nothing
    above the bound can fall back below it, so the grid stops there. A term
    given a noncentrality is its mean times a noncentral chi2(1).
    """
    if bound <= 0.0:
        return 0.0
    step = bound / points
    edges = (np.arange(points + 1) + 0.5) * step
    means = np.asarray(terms, dtype=float)
    shifts = np.zeros(means.size) if noncentral is None else np.asarray(noncentral, dtype=float)
    total = None
    for mean, shift in zip(means, shifts):
        if mean <= 0.0:
            continue
        if shift > 0.0:
            cdf = stats.ncx2.cdf(edges / mean, 1, shift)
        else:
            cdf = stats.chi2.cdf(edges / mean, 1)
        mass = np.diff(np.concatenate(([0.0], cdf)))
        if total is None:
            total = mass
            continue
        size = 2 * (points + 1)
        total = np.fft.irfft(np.fft.rfft(total, size) * np.fft.rfft(mass, size), size)[: points + 1]
    if total is None:
        return 1.0

    # the last grid point carries only half its bin
    return float(np.clip(total[:-1].sum() + 0.5 * total[-1], 0.0, 1.0))


def yield_compact(n_bits, sigma_unit, bound, factor=1.0):
    """Compact yield (39). factor scales the mismatch power of another array."""
    if bound <= 0.0:
        return 0.0
    z = bound / (factor * 2.0 ** n_bits * sigma_unit ** 2)             # (37)
    return float(special.gammainc(SHAPE, SCALE * np.sqrt(z)))         # (38), (39)


def sigma_compact(n_bits, target, bound, factor=1.0):
    """Unit sigma at which the compact yield (39) equals target."""
    z = (special.gammaincinv(SHAPE, target) / SCALE) ** 2
    return float(np.sqrt(bound / (z * factor * 2.0 ** n_bits)))


def sigma_convolved(term_function, target, bound, low=1e-4, high=0.5):
    """Unit sigma at which the convolved yield equals target."""
    def miss(sigma):
        return yield_convolved(term_function(sigma), bound) - target
    return float(optimize.brentq(miss, low, high, xtol=1e-7))


# ----------------------------------------------------------------------------
# Split array
# ----------------------------------------------------------------------------
def _split_capacitors(draws, sigma_unit):
    """Half groups a and b of each weight, LSB unit, dummy, per side."""
    units = np.concatenate((np.repeat(SPLIT_HALVES, 2), [1, 1])).astype(float)
    return units * (1.0 + sigma_unit * draws / np.sqrt(units))


def split_steps(draws, sigma_unit):
    """Down and up steps in LSB after decisions 9 .. 1.

    draws has shape (..., 2, 18): side P then side N, standard normals for the
    half groups a, b of weights 256 .. 2, then the LSB unit and the dummy.
    """
    capacitors = _split_capacitors(np.asarray(draws, dtype=float), sigma_unit)
    return splitarray.split_steps(SPLIT_UNITS * capacitors / capacitors.sum(axis=-1, keepdims=True))


def split_thresholds(draws, sigma_unit):
    """Input, in LSB, at the lower edge of codes 1 .. 1023."""
    return code_edges(*split_steps(draws, sigma_unit))


def sine_weights(amplitude_lsb, bits=SPLIT_BITS):
    """Share of a sine's samples near each code edge, and the edge positions."""
    edges = np.arange(1, 1 << bits) - (1 << (bits - 1)) + 0.0
    low = np.clip((edges - 0.5) / amplitude_lsb, -1.0, 1.0)
    high = np.clip((edges + 0.5) / amplitude_lsb, -1.0, 1.0)
    return (np.arcsin(high) - np.arcsin(low)) / np.pi, edges


def conventional_thresholds(draws, sigma_unit, bits=SPLIT_BITS):
    """Input, in LSB, at the lower edge of codes 1 .. 2^N - 1 of the paper's array."""
    weights = conventional_weights(draws, sigma_unit, bits)
    half = 1 << (bits - 1)
    magnitude = np.arange(1, half)
    levels = (((magnitude[:, None] >> np.arange(bits - 1)) & 1) @ weights[..., :, None])[..., 0]

    # the lower half mirrors the upper one through the same weights
    zero = np.zeros(np.shape(levels)[:-1] + (1,))
    return np.concatenate((-levels[..., ::-1], zero, levels), axis=-1)


Terms = namedtuple("Terms", "means noncentral rest")


def structure_terms(edge_function, shape, sigma_unit, level_dbfs=LEVEL_DBFS, harmonic_lsb=0.0):
    """Chi-square terms of an array from its code edges, in LSB^2/12.

    edge_function(draws, sigma) gives the code edges of one instance. The edges are
    linear in the draws to first order, so the sine-weighted INL power left
    after the best-fit gain and offset is a quadratic form whose eigenvalues
    are the means of independent chi-square terms. A sampler third harmonic
    of harmonic_lsb rms adds to the INL coherently. Its share along each
    eigenvector becomes that term's noncentrality, and the rest is a fixed
    power.
    """
    base = np.zeros(shape)
    nominal = edge_function(base, 0.0)
    bits = int(np.log2(nominal.size + 1))
    amplitude = 10.0 ** (level_dbfs / 20.0) * (1 << (bits - 1))

    # edge sensitivity to each draw, central differences
    delta = 1e-6
    sensitivity = np.empty((nominal.size, base.size))
    for column in range(base.size):
        shifted = base.reshape(-1).copy()
        shifted[column] = delta
        high = edge_function(shifted.reshape(shape), 1.0)
        shifted[column] = -delta
        low = edge_function(shifted.reshape(shape), 1.0)
        sensitivity[:, column] = (high - low) / (2.0 * delta)

    # INL power after the best-fit gain and offset
    weight, position = sine_weights(amplitude, bits)
    moment = weight * position
    kernel = np.diag(weight) - np.outer(weight, weight) - np.outer(moment, moment) / np.sum(moment * position)
    form = sensitivity.T @ kernel @ sensitivity
    eigen, vectors = np.linalg.eigh(0.5 * (form + form.T))
    keep = eigen > 1e-12 * eigen.max()
    eigen, vectors = eigen[keep], vectors[:, keep]
    means = 12.0 * sigma_unit ** 2 * eigen

    # third harmonic of the sampler as an error at each edge
    ratio = np.clip(position / amplitude, -1.0, 1.0)
    harmonic = np.sqrt(2.0) * harmonic_lsb * (3.0 * ratio - 4.0 * ratio ** 3)
    harmonic_power = harmonic @ kernel @ harmonic
    if harmonic_lsb == 0.0 or sigma_unit == 0.0:
        return Terms(means, np.zeros(means.size), 12.0 * harmonic_power)
    share = vectors.T @ sensitivity.T @ kernel @ harmonic
    noncentral = (share / (sigma_unit * eigen)) ** 2
    rest = 12.0 * max(harmonic_power - np.sum(share ** 2 / eigen), 0.0)
    return Terms(means, noncentral, rest)


def split_terms(sigma_unit, level_dbfs=LEVEL_DBFS, harmonic_lsb=0.0):
    """Chi-square terms of the split array."""
    return structure_terms(split_thresholds, (2, 18), sigma_unit, level_dbfs, harmonic_lsb)


def conventional_terms(sigma_unit, level_dbfs=LEVEL_DBFS, harmonic_lsb=0.0):
    """Chi-square terms of the paper's array from its structure, not from (29)."""
    return structure_terms(conventional_thresholds, (2, SPLIT_BITS), sigma_unit, level_dbfs, harmonic_lsb)


def split_factor(level_dbfs=LEVEL_DBFS):
    """Split-array mismatch power over the eq. (29) sum at the same sigma."""
    return float(split_terms(1.0, level_dbfs).means.sum() / eta_terms(SPLIT_BITS, 1.0).sum())


def structure_yield(terms_function, sigma_unit, n_bits, enob_min, level_dbfs=LEVEL_DBFS,
                    noise_lsb=NOISE_BUDGET, coherent_harmonic=True):
    """Yield from structure-derived terms with the noise budget added.

    With coherent_harmonic the sampler harmonics enter through their cross
    term with the INL. Without it they are a fixed power like the rest.
    """
    noise = dict(noise_lsb)
    harmonic = noise.pop("sampler harmonics", 0.0) if coherent_harmonic else 0.0
    terms = terms_function(sigma_unit, level_dbfs, harmonic)
    bound = threshold(n_bits, enob_min, level_dbfs, noise) - terms.rest
    return yield_convolved(terms.means, bound, terms.noncentral)


# ----------------------------------------------------------------------------
# Behavioural instances
# ----------------------------------------------------------------------------
def sine_record(rng, count, level_dbfs=LEVEL_DBFS, bits=SPLIT_BITS, offset_lsb=0.0,
                harmonic_lsb=0.0):
    """Coherent differential sines in LSB, random phases, one row an instance."""
    amplitude = 10.0 ** (level_dbfs / 20.0) * (1 << (bits - 1))
    phase = rng.uniform(0.0, 2.0 * np.pi, (count, 1))
    angle = 2.0 * np.pi * RECORD_CYCLES * np.arange(RECORD_POINTS) / RECORD_POINTS + phase
    record = amplitude * np.sin(angle) + offset_lsb

    # sampler distortion as a third harmonic of the stated rms
    return record + np.sqrt(2.0) * harmonic_lsb * np.sin(3.0 * angle)


def _noisy_inputs(rng, count, noise_lsb):
    noise = dict(noise_lsb)
    harmonic = noise.pop("sampler harmonics", 0.0)
    random_rms = np.sqrt(np.sum(np.square(list(noise.values()))))
    record = sine_record(rng, count, harmonic_lsb=harmonic)
    return record + random_rms * rng.standard_normal(record.shape)


def conventional_weights(draws, sigma_unit, bits=SPLIT_BITS):
    """Composite bit weights 2^(i-1) (1 + gamma_i) of the paper's array, in LSB.

    draws has shape (..., 2, bits): side P then side N, the termination unit
    then groups i = 1 .. N-1.
    """
    units = np.concatenate(([1.0], 2.0 ** np.arange(bits - 1)))
    groups = units * (1.0 + sigma_unit * np.asarray(draws, dtype=float) / np.sqrt(units))
    gammas = (1 << (bits - 1)) * groups / groups.sum(axis=-1, keepdims=True) / units - 1.0  # (25)
    composite = gammas.mean(axis=-2)                                    # (18)
    return units[1:] * (1.0 + composite[..., 1:])


def convert_conventional(inputs_lsb, weights):
    """Sign and magnitude conversion, both halves through the same weights."""
    x = np.asarray(inputs_lsb, dtype=float)
    size = np.abs(x)
    level = np.zeros(x.shape)
    magnitude = np.zeros(x.shape, dtype=np.int64)
    for index in range(weights.shape[-1] - 1, -1, -1):
        trial = level + weights[..., index : index + 1]
        kept = size >= trial
        level = np.where(kept, trial, level)
        magnitude += kept.astype(np.int64) << index
    half = 1 << weights.shape[-1]
    return np.where(x >= 0.0, half + magnitude, half - 1 - magnitude)


def instance_enob(count, sigma_unit, array="split", seed=1, noise_lsb=NOISE_BUDGET, batch=100):
    """ENOB at -1 dBFS of count seeded instances of one array.

    noise_lsb maps names to LSB rms as NOISE_BUDGET does. The sampler
    harmonics become a third harmonic in phase with the tone, as a memoryless
    sampler makes them, and the rest is white noise at the input.
    """
    rng = np.random.default_rng(seed)
    enob = np.empty(count)
    for start in range(0, count, batch):
        size = min(batch, count - start)
        if array == "split":
            down, up = split_steps(rng.standard_normal((size, 2, 18)), sigma_unit)
            codes = convert_split(_noisy_inputs(rng, size, noise_lsb), down, up)
        elif array == "conventional":
            weights = conventional_weights(rng.standard_normal((size, 2, SPLIT_BITS)), sigma_unit)
            codes = convert_conventional(_noisy_inputs(rng, size, noise_lsb), weights)
        else:
            raise ValueError(f"unknown array '{array}'")
        enob[start : start + size] = record_enob(codes)
    return enob


def instance_yield(count, sigma_unit, enob_min, array="split", seed=1, noise_lsb=NOISE_BUDGET):
    """Fraction of seeded instances whose ENOB at -1 dBFS reaches enob_min."""
    return float(np.mean(instance_enob(count, sigma_unit, array, seed, noise_lsb) >= enob_min))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def summary(n_bits=SPLIT_BITS, enob_min=9.0, target=0.99, count=1000):
    """Unit sigmas at the target yield on each basis, with instance counts."""
    full_scale = threshold(n_bits, enob_min, 0.0)
    model = threshold(n_bits, enob_min, LEVEL_DBFS, NOISE_BUDGET)
    paper = eta_terms(n_bits, 1.0).sum()
    sigma_model = sigma_compact(n_bits, target, model)
    figures = {
        "alpha": ALPHA,
        "bound_full_scale": full_scale,
        "bound_model": model,
        "sigma_full_scale_compact_pct": 100 * sigma_compact(n_bits, target, full_scale),
        "sigma_full_scale_convolved_pct": 100 * sigma_convolved(lambda s: eta_terms(n_bits, s), target, full_scale),
        "sigma_model_compact_pct": 100 * sigma_model,
        "sigma_model_convolved_pct": 100 * sigma_convolved(lambda s: eta_terms(n_bits, s), target, model),
        "conventional_yield_at_sigma_model_pct": 100 * yield_convolved(eta_terms(n_bits, sigma_model), model),
        "conventional_count_at_sigma_model_pct": 100 * instance_yield(count, sigma_model, enob_min, "conventional", 11),
        "conventional_structure_ratio": conventional_terms(1.0).means.sum() / paper,
        "split_factor": split_factor(),
        "split_factor_full_scale": split_factor(0.0),
    }

    # structure terms, harmonics as a fixed power and as a coherent distortion
    arrays = (("conventional", conventional_terms, 11), ("split", split_terms, 12))
    for array, terms_function, seed in arrays:
        for coherent, name in ((False, "power"), (True, "coherent")):
            sigma = optimize.brentq(
                lambda s: structure_yield(terms_function, s, n_bits, enob_min, coherent_harmonic=coherent) - target,
                1e-3, 0.1, xtol=1e-6)
            figures[f"{array}_sigma_{name}_pct"] = 100 * sigma
            figures[f"{array}_count_{name}_pct"] = 100 * instance_yield(count, sigma, enob_min, array, seed)
    return figures


if __name__ == "__main__":
    for name, value in summary().items():
        print(f"{name} = {value:.4f}")
