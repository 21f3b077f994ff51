"""Spectrum figures of a coherent record of held samples."""
import numpy as np
from scipy import fft

from .metrics import MeasureError, thd_dbc


def check_coherent(samples, cycles):
    x = np.asarray(samples, dtype=float)
    n = x.size
    if n < 16 or not 0 < cycles < n / 2 or np.gcd(n, cycles) != 1:
        raise MeasureError(f"record of {n} samples with {cycles} cycles is not coherent")
    if not np.all(np.isfinite(x)):
        raise MeasureError("record holds values that are not finite")
    return x


def power_dbc(samples, cycles):
    """Power of every bin from DC to half the sample rate, in dB against the fundamental."""
    x = check_coherent(samples, cycles)
    power = np.abs(fft.rfft(x - x.mean())) ** 2
    if power[cycles] <= 0:
        raise MeasureError("no fundamental")
    floor = power[cycles] * 1e-30
    return 10 * np.log10(np.maximum(power, floor) / power[cycles])


def sfdr_db(samples, cycles):
    """Fundamental over the largest other bin, DC left out."""
    spectrum = power_dbc(samples, cycles)
    others = np.delete(spectrum[1:], cycles - 1)
    return float(-np.max(others))


def figures(samples, cycles):
    return {"thd_dbc": float(thd_dbc(samples, cycles)), "sfdr_db": sfdr_db(samples, cycles)}
