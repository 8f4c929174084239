"""`make sim`: the filter at typical, mid code, a plot of its lp and bp responses; the leapfrog's |lp| at codes 0, 8
and 15 at typical, a plot in build/sim and a small one for the datasheet (doc/leapfrog_tt.png)."""
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from .data import DataError, read_wrdata
from .leapfrog import CODES, lowpass
from .response import bandpass

RUN = Path("build/signoff/mekora.sim.mid/spec/mid/tt")
LF_RUN = Path("build/signoff/mekora.sim.leapfrog/spec/leapfrog/tt")
LF_CMD = ["signoff", "sim", "signoff/mekora.toml", "leapfrog", "--corner", "tt", "--samples", "0", "-j", "1"]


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


def plot_leapfrog(curves, path, title, size=(6, 3.6), dpi=100):
    """|lp / iin| in dB against frequency, one curve a code: curves = [(code, freq, mag, figures), ...]."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=size, dpi=dpi)
    for code, freq, mag, r in curves:
        ax.semilogx(freq / 1e6, 20 * np.log10(mag), label=f"code {code}: f3dB {r['f3db'] / 1e6:.2f} MHz")
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("lp / input current (dB)")
    ax.set_xlim(0.1, 60)
    ax.set_ylim(-80, 0)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8, loc="lower left")
    ax.set_title(title, fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def leapfrog(out, doc):
    """Run the leapfrog bench at tt (the CDTAs' extraction, as the sign-off) and draw |lp| at codes 0, 8, 15."""
    for code in CODES:
        (LF_RUN / f"leapfrog_c{code}.dat").unlink(missing_ok=True)
    subprocess.run(LF_CMD, check=False)
    curves = []
    for code in CODES:
        freq, (mag,) = read_wrdata(LF_RUN / f"leapfrog_c{code}.dat", 1)
        curves.append((code, freq, mag, lowpass(freq, mag)))
    run = " ".join(LF_CMD)
    title = f"Mekora leapfrog, sixth-order Butterworth, CDTA extraction, tt 1.2 V 27 C\nrun: {run}"
    png = out / "leapfrog_tt.png"
    plot_leapfrog(curves, png, title)
    print(f"wrote {png}")
    plot_leapfrog(curves, doc, title, size=(5, 3), dpi=80)
    print(f"wrote {doc}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", default="build/sim")
    ap.add_argument("--doc", default="doc/leapfrog_tt.png", help="the leapfrog's small plot for the datasheet")
    args = ap.parse_args(argv)
    # signoff sim exits non-zero when a row is missed; the plot is wanted all the same, so only a run that
    # left no fresh mid.dat is an error.
    (RUN / "mid.dat").unlink(missing_ok=True)
    subprocess.run(["signoff", "sim", "signoff/mekora.toml", "mid", "--corner", "tt", "--samples", "0"],
                   check=False)
    freq, (bp, lp) = read_wrdata(RUN / "mid.dat", 2)
    f0, pk, q = bandpass(freq, bp)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    png = out / "mekora_mid_tt.png"
    plot(freq, bp, lp, png, f"Mekora, CDTA extraction, tt 1.2 V 27 C, code 8: f0 {f0/1e6:.2f} MHz, Q {q:.2f}")
    print(f"wrote {png}")
    leapfrog(out, Path(args.doc))


if __name__ == "__main__":
    try:
        main()
    except DataError as err:
        sys.exit(f"sim: {err}")
