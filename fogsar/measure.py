# ----------------------------------------------------------------------------
# measure.py   spectrum and line-fit measurements
# ----------------------------------------------------------------------------
import numpy as np


def _record(samples):
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or x.size < 8:
        raise ValueError("a record needs at least 8 samples in one dimension")
    if not np.all(np.isfinite(x)):
        raise ValueError("the record holds a value that is not finite")
    return x


def _power_spectrum(x):
    spectrum = np.fft.rfft(x - x.mean())
    return np.abs(spectrum) ** 2


def _signal_bin(power, cycles):
    if cycles is None:
        return int(np.argmax(power[1:]) + 1)
    if not 0 < cycles < (len(power) - 1):
        raise ValueError("the tone's cycle count lies outside the record")
    return int(cycles)


def sfdr_db(samples, cycles=None):
    """SFDR of a coherent record, carrier against the largest other bin."""
    x = _record(samples)
    power = _power_spectrum(x)
    tone = _signal_bin(power, cycles)
    spurs = np.delete(power[1:], tone - 1)
    return 10.0 * np.log10(power[tone] / spurs.max())
