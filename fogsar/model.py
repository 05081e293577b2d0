# ----------------------------------------------------------------------------
# model.py   behavioural model of the converter
# ----------------------------------------------------------------------------
from dataclasses import asdict, dataclass, field, fields, replace

import numpy as np
from scipy import optimize

from fogsar import enob_yield, measure
from fogsar.splitarray import (BITS, LEVEL_DBFS, RECORD_CYCLES, RECORD_POINTS, SPLIT_HALVES, SPLIT_UNITS,
                               code_edges, convert_split, record_enob, split_steps)

ENOB_MIN = 9.0
INSTANCES = 1000
YIELD_TARGET = 0.99
BOLTZMANN = 1.380649e-23

GROUPS = ("8a", "8b", "7a", "7b", "6a", "6b", "5a", "5b", "4a", "4b",
          "3a", "3b", "2a", "2b", "1a", "1b", "0", "dummy")
UNITS = np.concatenate((np.repeat(SPLIT_HALVES, 2), [1, 1])).astype(float)


# ----------------------------------------------------------------------------
# Converter
# ----------------------------------------------------------------------------
@dataclass
class Converter:
    """One converter: both arrays, the comparator and the sampler.

    capacitors has shape (2, 18), side P then side N, in farads, in the order
    of GROUPS. parasitic is each top plate's capacitance outside the array,
    the preamplifier's input included. balance holds the coefficients of 1,
    v, v^2 and v^3 in the held differential sample, as the array sees it at
    balance, against a DC input v. It takes in the charge that the switches
    inject at the sampling edge and the preamplifier's input charge between
    sampling and balance. harmonics lists (order, ratio, phase) of the held
    sample against its tone at 484 kHz, the phase in radians relative to order
    times the tone's phase.
    """
    capacitors: np.ndarray
    parasitic: float
    vref: float = 0.8
    offset_v: float = 0.0
    noise_v: float = 0.0
    temperature_c: float = 27.0
    balance: tuple = (0.0, 1.0, 0.0, 0.0)
    harmonics: list = field(default_factory=list)
    kt_c: bool = True

    def __post_init__(self):
        self.capacitors = np.asarray(self.capacitors, dtype=float)
        if self.capacitors.shape[-2:] != (2, len(GROUPS)):
            raise ValueError(f"capacitors must end in shape (2, {len(GROUPS)}), not {self.capacitors.shape}")
        if not np.all(np.isfinite(self.capacitors)) or np.any(self.capacitors <= 0.0):
            raise ValueError("every capacitor must be positive and finite")
        if not np.isfinite(self.parasitic) or self.parasitic < 0.0:
            raise ValueError(f"parasitic {self.parasitic} must be finite and not negative")
        self.balance = tuple(float(value) for value in self.balance)
        if len(self.balance) != 4 or not np.all(np.isfinite(self.balance)) or self.balance[1] <= 0.0:
            raise ValueError(f"balance {self.balance} must be four finite coefficients with a positive gain")

    # ------------------------------------------------------------------------
    # Charge on the top plates
    # ------------------------------------------------------------------------
    def top_capacitance(self):
        """Every capacitance on each top plate, shape (..., 2)."""
        return self.capacitors.sum(axis=-1) + self.parasitic

    def gain(self):
        """Array gain Ctot/(Ctot + Cp), mean of the two sides."""
        total = self.capacitors.sum(axis=-1)
        return float(np.mean(total / (total + self.parasitic)))

    def transfer(self):
        """Top-plate move per volt on each bottom plate, C_g/(Ctot + Cp)."""
        return self.capacitors / self.top_capacitance()[..., None]

    def steps(self):
        """Differential residue steps in volts after decisions 9 .. 0.

        With P higher, P drops its half a from VREF to ground and N raises its
        half b, so the residue falls by VREF (H_Pa + H_Nb). With P lower the
        other halves move and it rises by VREF (H_Pb + H_Na). The LSB unit
        moves on the higher side alone.
        """
        return split_steps(self.vref * self.transfer())

    def lsb_v(self):
        """Differential LSB at the top plates, VREF Ctot/(512 (Ctot + Cp))."""
        return self.vref * self.gain() / SPLIT_UNITS

    def full_scale_v(self):
        """Differential peak input that reaches the array's last code edge at the linear gain."""
        return self.lsb_v() * (1 << (BITS - 1)) / self.balance[1]

    def kt_c_v(self):
        """Differential kT/C noise sampled on the two arrays, rms volts."""
        total = self.capacitors.sum(axis=-1)
        return float(np.sqrt(BOLTZMANN * (self.temperature_c + 273.15) * np.sum(1.0 / total, axis=-1).mean()))

    # ------------------------------------------------------------------------
    # Sampler
    # ------------------------------------------------------------------------
    def held(self, amplitude_v, angle, offset_v=0.0):
        """Held differential sample of an input tone A cos(angle), with the sampler's
        harmonics and the transfer at balance."""
        sample = amplitude_v * np.cos(angle) + offset_v
        for order, ratio, phase in self.harmonics:
            sample = sample + amplitude_v * ratio * np.cos(order * angle + phase)
        return self.balanced(sample)

    def balanced(self, volts):
        """Held sample at balance of DC inputs, h0 + h1 v + h2 v^2 + h3 v^3."""
        return np.polynomial.polynomial.polyval(volts, self.balance)

    def harmonic_rms_v(self, amplitude_v, points=256):
        """Rms of every harmonic of the held sample for an input tone of amplitude_v."""
        angle = 2.0 * np.pi * np.arange(points) / points
        spectrum = np.fft.rfft(self.held(amplitude_v, angle)) / points
        return float(np.sqrt(2.0 * np.sum(np.abs(spectrum[2:points // 2]) ** 2)))

    # ------------------------------------------------------------------------
    # Conversion
    # ------------------------------------------------------------------------
    def convert_held(self, held_v, rng=None):
        """Codes of held differential samples in volts at the top plates.

        The sampled kT/C noise is added once a sample, the comparator's noise
        once a decision. Without rng both are left out.
        """
        held = np.array(held_v, dtype=float)
        if rng is not None and self.kt_c:
            held = held + self.kt_c_v() * rng.standard_normal(held.shape)
        down, up = self.steps()
        noise = self.noise_v if rng is not None else 0.0
        return convert_split(held, down, up, self.offset_v, noise, rng)

    def convert_dc(self, inputs_v, rng=None):
        """Codes of DC differential inputs in volts, for comparison with transistors."""
        inputs = np.atleast_1d(np.asarray(inputs_v, dtype=float))
        if inputs.ndim != 1 or not np.all(np.isfinite(inputs)):
            raise ValueError("the DC inputs must be a list of finite voltages")
        return self.convert_held(self.balanced(inputs), rng)

    def record(self, rng, count=1):
        """Coherent tone at -1 dBFS of the array, random phase, one row a record."""
        amplitude = 10.0 ** (LEVEL_DBFS / 20.0) * self.full_scale_v()
        phase = rng.uniform(0.0, 2.0 * np.pi, (count, 1))
        angle = 2.0 * np.pi * RECORD_CYCLES * np.arange(RECORD_POINTS) / RECORD_POINTS + phase
        return self.held(amplitude, angle)

    def record_codes(self, seed=1):
        """Held samples and codes of one record at -1 dBFS."""
        rng = np.random.default_rng(seed)
        held = self.record(rng)[0]
        return held, self.convert_held(held, rng)

    def figures(self, seed=1):
        """ENOB, SNDR and SFDR of one record at -1 dBFS."""
        codes = self.record_codes(seed)[1]
        sndr = measure.sndr_db(codes, RECORD_CYCLES)
        sfdr = float(measure.sfdr_db(codes, RECORD_CYCLES))
        return {"sndr_db": sndr, "enob_bits": (sndr - 1.76) / 6.02, "sfdr_db": sfdr}

    # ------------------------------------------------------------------------
    # Parameters as a file
    # ------------------------------------------------------------------------
    def parameters(self):
        """Every parameter as plain numbers and lists, for JSON."""
        values = asdict(self)
        values["capacitors"] = self.capacitors.tolist()
        values["harmonics"] = [list(item) for item in self.harmonics]
        values["balance"] = list(self.balance)
        return values

    @classmethod
    def from_parameters(cls, values):
        known = {item.name for item in fields(cls)}
        if not isinstance(values, dict) or set(values) != known:
            raise ValueError(f"model parameters must name exactly {sorted(known)}")
        values = dict(values)
        values["harmonics"] = [(int(order), float(ratio), float(phase)) for order, ratio, phase in values["harmonics"]]
        return cls(**values)

    # ------------------------------------------------------------------------
    # Noise terms for the analysis, LSB rms
    # ------------------------------------------------------------------------
    def noise_lsb(self):
        amplitude = 10.0 ** (LEVEL_DBFS / 20.0) * self.full_scale_v()
        terms = {
            "sampler harmonics": self.harmonic_rms_v(amplitude),
            "comparator":        self.noise_v,
            "kT/C":              self.kt_c_v() if self.kt_c else 0.0,
        }
        return {name: value / self.lsb_v() for name, value in terms.items()}


# ----------------------------------------------------------------------------
# Mismatch instances
# ----------------------------------------------------------------------------
def draw(converter, sigmas, rng, count):
    """count instances with each group scaled by (1 + sigma z), z standard normal."""
    sigmas = np.broadcast_to(np.asarray(sigmas, dtype=float), (2, len(GROUPS)))
    z = rng.standard_normal((count, 2, len(GROUPS)))
    return replace(converter, capacitors=converter.capacitors * (1.0 + sigmas * z))


def instance_enob(converter, sigmas, count=INSTANCES, seed=1, batch=100):
    """ENOB at -1 dBFS of count seeded mismatch instances."""
    rng = np.random.default_rng(seed)
    enob = np.empty(count)
    for start in range(0, count, batch):
        size = min(batch, count - start)
        instances = draw(converter, sigmas, rng, size)
        held = converter.record(rng, size)
        codes = instances.convert_held(held, rng)
        enob[start : start + size] = record_enob(codes)
    return enob


def instance_yield(converter, sigmas, count=INSTANCES, seed=1):
    return float(np.mean(instance_enob(converter, sigmas, count, seed) >= ENOB_MIN))


# ----------------------------------------------------------------------------
# Analytic yield with the split array's own terms
# ----------------------------------------------------------------------------
def edge_function(converter, sigmas):
    """Code edges of the split array in LSB for draws scaled by sigma."""
    nominal = converter.capacitors
    sigmas = np.broadcast_to(np.asarray(sigmas, dtype=float), nominal.shape)

    def edges(draws, scale):
        capacitors = nominal * (1.0 + scale * sigmas * np.asarray(draws, dtype=float))
        share = SPLIT_UNITS * capacitors / capacitors.sum(axis=-1, keepdims=True)
        return code_edges(*split_steps(share))
    return edges


def analytic_yield(converter, sigmas, scale=1.0, coherent_harmonic=False):
    """Yield at 9.0 bits from the split array's structure terms.

    By default the sampler harmonics are a fixed power, as the analysis
    adds every noise term.
    """
    edges = edge_function(converter, sigmas)

    def terms(sigma, level, harmonic):
        return enob_yield.structure_terms(edges, (2, len(GROUPS)), sigma, level, harmonic)
    return enob_yield.structure_yield(terms, scale, BITS, ENOB_MIN, LEVEL_DBFS,
                                      converter.noise_lsb(), coherent_harmonic)


def scale_for_yield(converter, sigmas, target=YIELD_TARGET, coherent_harmonic=False):
    """One factor on every group sigma that brings the analytic yield to target."""
    def miss(log_scale):
        return analytic_yield(converter, sigmas, np.exp(log_scale), coherent_harmonic) - target
    low, high = np.log(0.1), np.log(1e4)
    if miss(low) < 0.0 or miss(high) > 0.0:
        raise ValueError("no sigma scale between 0.1 and 10000 brings the analytic yield to the target")
    return float(np.exp(optimize.brentq(miss, low, high, xtol=1e-6)))


def yield_figures(converter, sigmas, count=INSTANCES, seed=1):
    """Instance and analytic yields at the given sigmas and at the scaled ones, in %."""
    counted = 100.0 * instance_yield(converter, sigmas, count, seed)
    analytic = 100.0 * analytic_yield(converter, sigmas)
    scale = scale_for_yield(converter, sigmas)
    scaled_sigmas = scale * np.asarray(sigmas, dtype=float)
    scaled_count = 100.0 * instance_yield(converter, scaled_sigmas, count, seed)
    scaled_analytic = 100.0 * analytic_yield(converter, scaled_sigmas)
    return {
        "yield_pct": counted,
        "yield_analytic_pct": analytic,
        "yield_gap_pp": abs(counted - analytic),
        "sigma_scale": scale,
        "yield_scaled_pct": scaled_count,
        "yield_scaled_analytic_pct": scaled_analytic,
        "yield_gap_scaled_pp": abs(scaled_count - scaled_analytic),
    }


def ideal(unit=5.45e-15, parasitic=0.0, **settings):
    """Matched arrays of the given unit."""
    return Converter(np.tile(UNITS * unit, (2, 1)), parasitic, **settings)
