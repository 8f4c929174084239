"""`hd3` bench: third harmonic of the low-pass output for a 2 MHz tone at mid code."""
import argparse
import os
import sys
from pathlib import Path

from .data import DataError, emit, read_wrdata
from .harmonics import harmonics_dbc


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--tone", type=float, required=True, help="tone frequency, Hz")
    ap.add_argument("--periods", type=int, required=True, help="whole periods at the end of the record")
    ap.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = ap.parse_args(argv)
    t, (ilp,) = read_wrdata(Path(args.folder) / "hd3.dat", 1)
    h = harmonics_dbc(t, ilp, args.tone, args.periods)
    emit("hd3_dbc", h[3])
    emit("hd2_dbc", h[2])


if __name__ == "__main__":
    try:
        main()
    except DataError as err:
        sys.exit(f"hd3: {err}")
