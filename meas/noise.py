"""`noise` bench: input-referred current noise integrated over the band-pass centre +- 1 MHz."""
import os
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from .data import DataError, emit, read_wrdata
from .response import peak


def band_rms(freq, density, lo, hi):
    """sqrt of the integral of density^2 from lo to hi."""
    if lo < freq[0] or hi > freq[-1]:
        raise DataError(f"band {lo:.4g}..{hi:.4g} Hz is not inside the sweep")
    inside = (freq > lo) & (freq < hi)
    f = np.concatenate(([lo], freq[inside], [hi]))
    p = np.interp(f, freq, density ** 2)
    return float(np.sqrt(trapezoid(p, f)))


def main(folder):
    freq, (hbp, inz) = read_wrdata(Path(folder) / "noise.dat", 2)
    f0, _ = peak(freq, hbp)
    emit("f0_mhz", f0 / 1e6)
    emit("in_rms_na", band_rms(freq, inz, f0 - 1e6, f0 + 1e6) * 1e9)


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    except DataError as err:
        sys.exit(f"noise: {err}")
