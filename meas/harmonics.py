"""Harmonic distortion of a tone over whole periods of a record."""
import numpy as np

from .data import DataError


def tone_spectrum(t, x, freq, periods):
    """Spectrum of the last `periods` whole periods of the tone at `freq` in x(t), resampled 256 points a period:
    bin k * periods is the k-th harmonic; amplitude = 2 |bin| / n. Returns (spectrum, n)."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    span = periods / freq
    if t[-1] - t[0] < span * (1 - 1e-9):
        raise DataError(f"record shorter than {periods} periods")
    n = 256 * periods
    tu = t[-1] - span + np.arange(n) * span / n
    return np.fft.rfft(np.interp(tu, t, x)), n


def harmonics_dbc(t, x, freq, periods, orders=(2, 3)):
    """Return {order: level in dBc} of the harmonics of the tone at `freq` over the last `periods` periods."""
    spec, _ = tone_spectrum(t, x, freq, periods)
    fund = abs(spec[periods])
    if fund == 0:
        raise DataError("no fundamental")
    return {k: 20 * np.log10(max(abs(spec[k * periods]), 1e-300) / fund) for k in orders}
