"""Amplitude of a tone against time, by a one-period lock-in."""
import numpy as np

from .data import DataError


def lockin(t, x, freq, per_period=200):
    """Return (centre times, amplitude) of the tone at `freq` in the record x(t)."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    period = 1.0 / freq
    if t[-1] - t[0] < 2 * period:
        raise DataError("record shorter than two periods of the tone")
    dt = period / per_period
    tu = np.arange(t[0], t[-1], dt)
    xu = np.interp(tu, t, x)
    arg = 2 * np.pi * freq * tu
    ci = np.concatenate(([0.0], np.cumsum(xu * np.cos(arg))))
    cq = np.concatenate(([0.0], np.cumsum(xu * np.sin(arg))))
    n = per_period
    i = (ci[n:] - ci[:-n]) * 2 / n
    q = (cq[n:] - cq[:-n]) * 2 / n
    centre = tu[: len(i)] + (n - 1) * dt / 2
    return centre, np.hypot(i, q)


def settle_time(centre, amp, final, t_edge, band_db=1.0):
    """Return (time from t_edge until the amplitude stays within band_db of final, settled?).

    Where the amplitude is still outside the band at the end of the record, the record's end is returned with
    settled = False: the true time is longer than that.
    """
    if final <= 0:
        raise DataError("final amplitude is not positive")
    after = centre >= t_edge
    if not np.any(after):
        raise DataError("no window after the edge")
    c = centre[after]
    with np.errstate(divide="ignore"):
        err = np.abs(20 * np.log10(np.maximum(amp[after], 1e-30) / final))
    out = np.nonzero(err > band_db)[0]
    if len(out) == 0:
        return c[0] - t_edge, True
    last = out[-1]
    if last == len(c) - 1:
        return c[-1] - t_edge, False
    return c[last + 1] - t_edge, True
