"""`wake` bench: band-pass amplitude of a running tone after the enable edge."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .data import DataError, emit, read_wrdata
from .envelope import lockin, settle_time


def final_amplitude(t, x, freq, periods=3):
    """Mean lock-in amplitude over the last `periods` whole periods of a record."""
    c, a = lockin(t, x, freq)
    keep = c >= c[-1] - (periods - 1) / freq
    return float(np.mean(a[keep]))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--tone", type=float, required=True, help="tone frequency, Hz")
    ap.add_argument("--edge", type=float, required=True, help="middle of the enable edge, s")
    ap.add_argument("--amp", type=float, required=True, help="input tone amplitude, A")
    ap.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = ap.parse_args(argv)
    folder = Path(args.folder)
    t, (ibp, iret) = read_wrdata(folder / "wake.dat", 2)
    ts, (ibps,) = read_wrdata(folder / "steady.dat", 1)
    final = final_amplitude(ts, ibps, args.tone)
    centre, amp = lockin(t, ibp, args.tone)
    settle, settled = settle_time(centre, amp, final, args.edge)
    if not settled:
        print(f"note: bp still outside 1 dB of its final amplitude at the end of the record; "
              f"settle_ns is the record's end, a lower bound")
    emit("settle_ns", settle * 1e9)
    emit("bp_gain_db", 20 * np.log10(final / args.amp))
    emit("final_ua", final * 1e6)
    emit("iret_peak_ua", float(np.max(np.abs(iret[t >= args.edge]))) * 1e6)


if __name__ == "__main__":
    try:
        main()
    except DataError as err:
        sys.exit(f"wake: {err}")
