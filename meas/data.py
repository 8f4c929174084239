"""Reading ngspice `wrdata` files."""
from pathlib import Path

import numpy as np


class DataError(RuntimeError):
    """A bench's data file is missing, empty or garbled."""


def read_wrdata(path, nvec):
    """Return (scale, [vector, ...]) from a wrdata file holding `nvec` vectors on one scale."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    rows = []
    for num, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * nvec:
            raise DataError(f"{path}:{num}: {len(fields)} fields, expected {2 * nvec}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError as err:
            raise DataError(f"{path}:{num}: {err}") from None
    if len(rows) < 3:
        raise DataError(f"{path}: {len(rows)} rows, too few to measure")
    arr = np.asarray(rows)
    if not np.all(np.isfinite(arr)):
        raise DataError(f"{path}: non-finite value")
    scale = arr[:, 0]
    for k in range(1, nvec):
        if not np.allclose(arr[:, 2 * k], scale, rtol=1e-9, atol=0):
            raise DataError(f"{path}: vector {k} is on another scale")
    if np.any(np.diff(scale) <= 0):
        raise DataError(f"{path}: scale does not rise")
    return scale, [arr[:, 2 * k + 1] for k in range(nvec)]


def emit(name, value, fmt="{:.6g}"):
    """Print one figure the way the benches do."""
    if not np.isfinite(value):
        raise DataError(f"{name}: not a finite number ({value})")
    print(f"{name} = {fmt.format(value)}")
