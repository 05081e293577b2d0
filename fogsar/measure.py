# ----------------------------------------------------------------------------
# measure.py   spectrum and line-fit measurements
# ----------------------------------------------------------------------------
from collections import namedtuple

import numpy as np

LineFit = namedtuple("LineFit", "inl_lsb gain offset")

MIN_RECORD = 8
MIN_LINE_POINTS = 3


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
def _vector(values, name, least):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        x = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} holds a value that is not a number") from None
    if x.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {x.shape}")
    if x.size < least:
        raise ValueError(f"{name} needs at least {least} values, not {x.size}")
    if not np.all(np.isfinite(x)):
        raise ValueError(f"{name} holds a value that is missing or not finite")
    return x


def _record(samples):
    return _vector(samples, "the record", MIN_RECORD)


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------
def power_spectrum(records):
    """One-sided power of each record along its last axis, DC removed."""
    x = np.asarray(records, dtype=float)
    x = x - x.mean(axis=-1, keepdims=True)
    power = np.abs(np.fft.rfft(x, axis=-1)) ** 2

    # the Nyquist bin of an even record has no mirror image
    if x.shape[-1] % 2 == 0:
        power[..., -1] *= 0.5
    return power


def _signal_bin(power, cycles):
    if cycles is None:
        return int(np.argmax(power[1:]) + 1)
    try:
        tone = float(cycles)
    except (TypeError, ValueError):
        raise ValueError("the tone's cycle count is not a number") from None
    if not np.isfinite(tone) or tone != int(tone):
        raise ValueError(f"the tone's cycle count {cycles} is not a whole number")
    if not 0 < tone < (len(power) - 1):
        raise ValueError(f"the tone's cycle count {cycles} lies outside the record")
    return int(tone)


def sndr_of_power(power, tone):
    """SNDR in dB of one-sided spectra whose carrier sits in bin tone."""
    signal = power[..., tone]
    rest = power[..., 1:].sum(axis=-1) - signal
    return 10.0 * np.log10(signal / rest)


def sfdr_db(samples, cycles=None):
    """SFDR of a coherent record, carrier against the largest other bin."""
    x = _record(samples)
    power = power_spectrum(x)
    tone = _signal_bin(power, cycles)
    spurs = np.delete(power[1:], tone - 1)
    if spurs.max() <= 0.0:
        raise ValueError("the record has no spur to measure against")
    return 10.0 * np.log10(power[tone] / spurs.max())


def sndr_db(samples, cycles=None):
    """SNDR of a coherent record at its own level, every bin but DC as noise."""
    x = _record(samples)
    power = power_spectrum(x)
    tone = _signal_bin(power, cycles)
    if power[1:].sum() - power[tone] <= 0.0:
        raise ValueError("the record holds no noise or distortion to measure")
    return float(sndr_of_power(power, tone))


def enob_bits(samples, cycles=None):
    """ENOB of a coherent record, not scaled to full scale."""
    return (sndr_db(samples, cycles) - 1.76) / 6.02


# ----------------------------------------------------------------------------
# DC linearity
# ----------------------------------------------------------------------------
def line_residues(inputs_v, codes):
    """Least-squares line through DC conversions, and each code's distance.

    The residues are signed, so a code above the line reads positive. gain is
    in codes per volt and offset is the code at 0 V.
    """
    volts = _vector(inputs_v, "the input list", MIN_LINE_POINTS)
    code = _vector(codes, "the code list", MIN_LINE_POINTS)
    if volts.size != code.size:
        raise ValueError(f"{volts.size} inputs but {code.size} codes were given")
    if np.ptp(volts) == 0.0:
        raise ValueError("the inputs are all equal, so no line can be fitted")

    gain, offset = np.polyfit(volts, code, 1)
    return code - (gain * volts + offset), float(gain), float(offset)


def line_fit(inputs_v, codes):
    """Least-squares line through DC conversions, with the worst code.

    inl_lsb is the signed distance of the worst code from the line.
    """
    residual, gain, offset = line_residues(inputs_v, codes)
    worst = int(np.argmax(np.abs(residual)))
    return LineFit(float(residual[worst]), gain, offset)


def remainder_codes(codes, remainders_v, scale):
    """Codes refined by the top-plate remainder left for the last decision.

    The last decision compares the remainder with zero and switches nothing,
    so its threshold lies one code above the code with that bit cleared.
    scale is the remainder's codes per volt on the top plates.
    """
    code = _vector(codes, "the code list", 1)
    remainder = _vector(remainders_v, "the remainder list", 1)
    if code.size != remainder.size:
        raise ValueError(f"{code.size} codes but {remainder.size} remainders were given")
    if np.any(code != np.round(code)) or np.any(code < 0):
        raise ValueError("a code is not a whole number of at least 0")
    try:
        slope = float(scale)
    except (TypeError, ValueError):
        raise ValueError("the scale is not a number") from None
    if not np.isfinite(slope) or slope <= 0.0:
        raise ValueError(f"the scale {scale} must be a positive number of codes per volt")
    return code - np.mod(code, 2) + 1.0 + remainder * slope
