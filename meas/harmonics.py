"""Harmonic distortion of a tone over whole periods of a record."""
import numpy as np

from .data import DataError


def harmonics_dbc(t, x, freq, periods, orders=(2, 3)):
    """Return {order: level in dBc} of the harmonics of the tone at `freq` over the last `periods` periods."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    span = periods / freq
    if t[-1] - t[0] < span * (1 - 1e-9):
        raise DataError(f"record shorter than {periods} periods")
    n = 256 * periods
    tu = t[-1] - span + np.arange(n) * span / n
    spec = np.fft.rfft(np.interp(tu, t, x))
    fund = abs(spec[periods])
    if fund == 0:
        raise DataError("no fundamental")
    return {k: 20 * np.log10(max(abs(spec[k * periods]), 1e-300) / fund) for k in orders}
