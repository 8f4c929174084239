"""`blocker` bench: the wanted tone's band-pass gain with and without an out-of-band tone.

Reads blocker_ac.dat (frequency, |bp/iin|) and three transient records (time, bp load current, tone frequency):
blocker_alone.dat (the wanted tone at f0 alone), blocker_2f0.dat and blocker_4f0.dat (with a tone at 2 f0 or
4 f0). The tone frequency in each record must be one constant, the same in all three, and within 1% of the peak
of the AC response. The wanted tone's amplitude is taken over the last whole periods of each record (resampled,
one DFT bin: the out-of-band tone at a whole multiple of f0 falls on other bins).

Prints f0_mhz, gain_alone_db (wanted output over input amplitude), shift_2f0_db and shift_4f0_db (gain with the
out-of-band tone over gain alone) and gain_shift_db, the larger magnitude of the two shifts.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .data import DataError, emit, read_wrdata
from .harmonics import tone_spectrum
from .response import peak

RECORDS = ("alone", "2f0", "4f0")


def tone_amplitude(t, x, freq, periods):
    """Amplitude of the tone at `freq` over the last `periods` whole periods of the record x(t)."""
    spec, n = tone_spectrum(t, x, freq, periods)
    return 2 * abs(spec[periods]) / n


def read_record(path):
    """Return (time, bp current, tone frequency) of one record; the tone column must be one constant."""
    t, (ibp, ftone) = read_wrdata(path, 2)
    f = float(ftone[0])
    if f <= 0 or not np.allclose(ftone, f, rtol=1e-9, atol=0):
        raise DataError(f"{path}: the tone frequency column is not one positive constant")
    return t, ibp, f


def worst_shift(shifts):
    """The largest magnitude among the gain shifts in dB."""
    if len(shifts) == 0:
        raise DataError("no gain shift to judge")
    return float(max(abs(s) for s in shifts))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--amp", type=float, required=True, help="wanted tone amplitude at the input, A")
    ap.add_argument("--periods", type=int, required=True, help="whole periods of f0 at the end of each record")
    ap.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = ap.parse_args(argv)
    folder = Path(args.folder)
    freq, (mag,) = read_wrdata(folder / "blocker_ac.dat", 1)
    f_ac, _ = peak(freq, mag)
    amps = {}
    ftone = None
    for name in RECORDS:
        t, ibp, f = read_record(folder / f"blocker_{name}.dat")
        if ftone is None:
            ftone = f
        elif f != ftone:
            raise DataError(f"blocker_{name}.dat: tone at {f:.6g} Hz, the others at {ftone:.6g} Hz")
        amps[name] = tone_amplitude(t, ibp, f, args.periods)
        if amps[name] <= 0:
            raise DataError(f"blocker_{name}.dat: no wanted tone")
    if abs(ftone / f_ac - 1) > 0.01:
        raise DataError(f"wanted tone at {ftone:.6g} Hz is not the AC centre {f_ac:.6g} Hz")
    shifts = {name: 20 * np.log10(amps[name] / amps["alone"]) for name in RECORDS[1:]}
    emit("f0_mhz", ftone / 1e6)
    emit("gain_alone_db", 20 * np.log10(amps["alone"] / args.amp))
    emit("shift_2f0_db", shifts["2f0"])
    emit("shift_4f0_db", shifts["4f0"])
    emit("gain_shift_db", worst_shift(list(shifts.values())))


if __name__ == "__main__":
    try:
        main()
    except DataError as err:
        sys.exit(f"blocker: {err}")
