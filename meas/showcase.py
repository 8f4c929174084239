"""`make sim`: the filter at typical, mid code; a plot of its lp and bp responses."""
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from .data import DataError, read_wrdata
from .response import bandpass

RUN = Path("build/signoff/mekora.sim.mid/spec/mid/tt")


def plot(freq, bp, lp, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    ax.semilogx(freq / 1e6, 20 * np.log10(bp), label="bp")
    ax.semilogx(freq / 1e6, 20 * np.log10(lp), label="lp")
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("output / input current (dB)")
    ax.set_ylim(-30, 10)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()
    ax.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", default="build/sim")
    args = ap.parse_args(argv)
    # signoff sim exits non-zero when a row is missed; the plot is wanted all the same, so only a run that
    # left no fresh mid.dat is an error.
    (RUN / "mid.dat").unlink(missing_ok=True)
    subprocess.run(["signoff", "sim", "signoff/mekora.toml", "mid", "--corner", "tt", "--samples", "0"], check=False)
    freq, (bp, lp) = read_wrdata(RUN / "mid.dat", 2)
    f0, pk, q = bandpass(freq, bp)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    png = out / "mekora_mid_tt.png"
    plot(freq, bp, lp, png, f"Mekora, schematic, tt 1.2 V 27 C, code 8: f0 {f0/1e6:.2f} MHz, Q {q:.2f}")
    print(f"wrote {png}")


if __name__ == "__main__":
    try:
        main()
    except DataError as err:
        sys.exit(f"sim: {err}")
