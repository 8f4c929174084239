"""`make datasheet`: the datasheet's curves (doc/ds_*.png), drawn from `signoff sim` runs of the project's benches.

Each curve is drawn from the run folders that `signoff sim signoff/mekora.toml BENCH --corner tt,ss_cold,ff_hot
--samples 0 --out RUNS/BENCH` leaves (RUNS/BENCH/spec/BENCH/CORNER[_code_N]/): the same decks and measurement
scripts that the sign-off judges, on the drawn CDTA's extraction. With --plot-only the runs already in RUNS are
drawn and none is made. A run that left no data file is an error: no curve is drawn from a missing or stale file.
"""
import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .data import DataError, read_wrdata
from .envelope import lockin
from .model_vs_tune import figures as log_figures
from .wake import final_amplitude
from .response import bandpass, peak

CORNERS = ("tt", "ss_cold", "ff_hot")
STYLE = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
LABEL = {"tt": "tt, 1.2 V, 27 C", "ss_cold": "ss, 1.14 V, -20 C, R C high",
         "ff_hot": "ff, 1.26 V, 85 C, R C low"}
CODES = (0, 8, 15)
# What each curve needs, as (bench, extra signoff sim arguments, data file that a run must leave).
RUNS = {
    "mid": (["--at", "code=0,8,15"], "mid.dat"),
    "tune": ([], "tune_c15.dat"),
    "model": ([], "command.log"),
    "wake": ([], "wake.dat"),
    "compress": ([], "compress_dc_c15.dat"),
    "blocker": ([], "blocker_4f0.dat"),
    "noise": ([], "noise.dat"),
}


def run_folder(runs, bench, corner, code=None):
    name = corner if code is None else f"{corner}_code_{float(code)}"
    return Path(runs) / bench / "spec" / bench / name


def simulate(runs, bench, jobs):
    """One `signoff sim` of a bench at the three corners; its data files are removed first, so none is stale."""
    extra, datafile = RUNS[bench]
    out = Path(runs) / bench
    if datafile:
        for old in out.glob(f"spec/{bench}/*/{datafile}"):
            old.unlink()
    cmd = ["signoff", "sim", "signoff/mekora.toml", bench, "--corner", ",".join(CORNERS), "--samples", "0",
           "-j", str(jobs), "--out", str(out)] + extra
    # signoff sim exits non-zero when a row is missed; the curve is wanted all the same, so the data files decide.
    log = out.with_suffix(".log")
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as fh:
        subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, check=False)
    print(f"datasheet: {' '.join(cmd)} -> {log}")


def figures(runs, bench, corner):
    """The figures that a run printed as `name = number` (run.log, post.log and command.log), as a dict."""
    found = {}
    folder = run_folder(runs, bench, corner)
    logs = [p for p in (folder / "run.log", folder / "post.log", folder / "command.log") if p.is_file()]
    if not logs:
        raise DataError(f"{folder}: no run.log, post.log or command.log")
    for path in logs:
        found.update(log_figures(path))
    return found


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _save(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_response(runs, out):
    plt = _plt()
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100, sharey=True)
    colours = {0: "tab:blue", 8: "tab:green", 15: "tab:red"}
    for corner in CORNERS:
        for code in CODES:
            freq, (bp, lp) = read_wrdata(run_folder(runs, "mid", corner, code) / "mid.dat", 2)
            lab = f"code {code}" if corner == "tt" else None
            axes[0].semilogx(freq / 1e6, 20 * np.log10(bp), STYLE[corner], color=colours[code], label=lab, lw=1)
            axes[1].semilogx(freq / 1e6, 20 * np.log10(lp), STYLE[corner], color=colours[code], lw=1)
    for ax, what in zip(axes, ("band-pass |bp / in|", "low-pass |lp / in|")):
        ax.set_title(what, fontsize=9)
        ax.set_xlabel("frequency (MHz)")
        ax.set_ylim(-30, 10)
        ax.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("output / input current (dB)")
    axes[0].legend(fontsize=7, title="solid tt, dashed ss_cold, dotted ff_hot", title_fontsize=6)
    _save(plt, fig, out / "ds_response.png")


def plot_tune(runs, out):
    plt = _plt()
    fig, (ax, aq) = plt.subplots(1, 2, figsize=(10, 3.8), dpi=100, gridspec_kw={"width_ratios": [3, 2]})
    codes = np.arange(16)
    for corner, colour in zip(CORNERS, ("tab:green", "tab:blue", "tab:red")):
        tr = figures(runs, "tune", corner)
        mo = figures(runs, "model", corner)
        f_tr = [tr[f"f0_c{c}_mhz"] for c in codes]
        f_mo = [mo[f"f0_c{c}_mhz"] for c in codes]
        ax.plot(codes, f_tr, "o", color=colour, ms=4, label=f"{corner}: transistors (extraction)")
        ax.plot(codes, f_mo, "-", color=colour, lw=1, label=f"{corner}: model")
        for temp, mark in (("-20", "v"), ("85", "^")):
            end = run_folder(runs, "tune", f"{corner}_temp_{temp}")
            if end.is_dir():
                te = figures(runs, "tune", f"{corner}_temp_{temp}")
                ax.plot(codes, [te[f"f0_c{c}_mhz"] for c in codes], mark, color=colour, ms=2.5, alpha=0.6,
                        label=f"{corner} at {temp} C: transistors")
        # Q: the model at every code, the transistors at the codes the mid runs hold
        aq.plot(codes, [mo[f"q_c{c}"] for c in codes], "-", color=colour, lw=1)
        q_tr = []
        for c in CODES:
            freq, (bp, _) = read_wrdata(run_folder(runs, "mid", corner, c) / "mid.dat", 2)
            q_tr.append(bandpass(freq, bp)[2])
        aq.plot(CODES, q_tr, "o", color=colour, ms=4)
    ax.axhline(6, color="k", lw=0.6, ls="--")
    ax.axhline(14, color="k", lw=0.6, ls="--")
    ax.text(0.2, 6.3, "code 0 at or below 6 MHz", fontsize=7)
    ax.text(9.2, 13.0, "code 15 at or above 14 MHz", fontsize=7)
    ax.set_xlabel("code d3..d0")
    ax.set_ylabel("band-pass centre (MHz)")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=5.5, loc="upper left")
    for lim in (1.5, 2.5):
        aq.axhline(lim, color="k", lw=0.6, ls="--")
    aq.set_xlabel("code d3..d0")
    aq.set_ylabel("band-pass Q (line: model; dots: transistors)")
    aq.grid(True, alpha=0.3)
    _save(plt, fig, out / "ds_tune.png")


def plot_wake(runs, out, tone=10e6, edge=200.5e-9):
    plt = _plt()
    fig, axes = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True)
    for corner in CORNERS:
        folder = run_folder(runs, "wake", corner)
        t, (ibp, iret) = read_wrdata(folder / "wake.dat", 2)
        ts, (ibps,) = read_wrdata(folder / "steady.dat", 1)
        final = final_amplitude(ts, ibps, tone)
        centre, amp = lockin(t, ibp, tone)
        axes[0].plot((centre - edge) * 1e9, 20 * np.log10(np.maximum(amp, 1e-12) / final), STYLE[corner],
                     lw=1, label=LABEL[corner])
        axes[1].plot((t - edge) * 1e9, iret * 1e6, STYLE[corner], lw=0.8)
    axes[0].axhspan(-1, 1, color="0.85")
    axes[0].set_ylim(-20, 6)
    axes[0].set_ylabel("bp envelope / final (dB)")
    axes[0].axvline(500, color="k", lw=0.6, ls="--")
    axes[0].legend(fontsize=7)
    axes[1].set_ylabel("source 2 kohm current (uA)")
    axes[1].set_xlabel("time after the middle of the en edge (ns)")
    for ax in axes:
        ax.grid(True, alpha=0.3)
    axes[0].set_xlim(-50, 700)
    _save(plt, fig, out / "ds_wake.png")


def plot_compress(runs, out):
    from .compress import AMPS_UA, amplitude
    plt = _plt()
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    colours = {0: "tab:blue", 8: "tab:green", 15: "tab:red"}
    for corner in CORNERS:
        folder = run_folder(runs, "compress", corner)
        figs = figures(runs, "compress", corner)
        for code in CODES:
            f0 = float((folder / f"compress_f0_c{code}.txt").read_text().split()[0])
            gains = []
            for a in AMPS_UA:
                t, (ibp,) = read_wrdata(folder / f"compress_c{code}_a{a}.dat", 1)
                gains.append(amplitude(t, ibp, f0) / (a * 1e-6))
            g = 20 * np.log10(np.array(gains) / gains[0])
            axes[0].semilogx(AMPS_UA, g, STYLE[corner] + "o", ms=3, color=colours[code],
                             label=f"code {code}" if corner == "tt" else None, lw=1)
        p1 = [figs[f"p1db_c{c}_ua"] for c in CODES]
        dc = [figs[f"dc_range_c{c}_ua"] for c in CODES]
        axes[1].plot(CODES, p1, STYLE[corner] + "o", color="tab:purple", ms=3, lw=1,
                     label=f"1 dB point, {corner}")
        axes[1].plot(CODES, dc, STYLE[corner] + "s", color="tab:orange", ms=3, lw=1,
                     label=f"DC input range (+-), {corner}")
    axes[0].axhline(-1, color="k", lw=0.6, ls="--")
    axes[0].set_xlabel("input tone at f0, peak (uA)")
    axes[0].set_ylabel("band-pass gain change (dB)")
    axes[0].legend(fontsize=7, title="solid tt, dashed ss_cold, dotted ff_hot", title_fontsize=6)
    axes[1].set_xticks(CODES)
    axes[1].set_xlabel("code (a DC range at the sweep's +-40 uA end is a lower bound)")
    axes[1].set_ylabel("input current (uA)")
    axes[1].legend(fontsize=6)
    for ax in axes:
        ax.grid(True, which="both", alpha=0.3)
    _save(plt, fig, out / "ds_compress.png")


def plot_blocker(runs, out):
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5, 3.0), dpi=100)
    x = np.arange(len(CORNERS))
    s2 = [figures(runs, "blocker", c)["shift_2f0_db"] for c in CORNERS]
    s4 = [figures(runs, "blocker", c)["shift_4f0_db"] for c in CORNERS]
    ax.bar(x - 0.18, s2, 0.36, label="30 uA tone at 2 f0")
    ax.bar(x + 0.18, s4, 0.36, label="30 uA tone at 4 f0")
    for lim in (-1, 1):
        ax.axhline(lim, color="k", lw=0.6, ls="--")
    ax.set_xticks(x, CORNERS)
    ax.set_ylabel("gain change of a 5 uA tone at f0 (dB)")
    ax.grid(True, axis="y", alpha=0.3)
    ax.legend(fontsize=7)
    _save(plt, fig, out / "ds_blocker.png")


def plot_noise(runs, out):
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in CORNERS:
        freq, (hbp, inz) = read_wrdata(run_folder(runs, "noise", corner) / "noise.dat", 2)
        f0, _ = peak(freq, hbp)
        ax.loglog(freq / 1e6, inz * 1e12, STYLE[corner], lw=1, label=f"{LABEL[corner]} (f0 {f0 / 1e6:.1f} MHz)")
        ax.axvspan((f0 - 1e6) / 1e6, (f0 + 1e6) / 1e6, color="0.9", zorder=0)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("input-referred noise (pA/sqrt(Hz))")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    _save(plt, fig, out / "ds_noise.png")


PLOTS = {"response": (plot_response, ("mid",)), "tune": (plot_tune, ("tune", "model", "mid")),
         "wake": (plot_wake, ("wake",)), "compress": (plot_compress, ("compress",)),
         "blocker": (plot_blocker, ("blocker",)), "noise": (plot_noise, ("noise",))}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--runs", default="build/datasheet")
    ap.add_argument("--out", default="doc")
    ap.add_argument("--plot-only", action="store_true", help="draw the runs already in --runs")
    ap.add_argument("--only", default=",".join(PLOTS), help="curves to draw: " + ",".join(PLOTS))
    ap.add_argument("--jobs", type=int, default=3, help="benches run at once (each runs its three corners)")
    args = ap.parse_args(argv)
    wanted = [w for w in args.only.split(",") if w]
    for w in wanted:
        if w not in PLOTS:
            raise DataError(f"unknown curve {w}")
    if not args.plot_only:
        benches = sorted({b for w in wanted for b in PLOTS[w][1]})
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(lambda b: simulate(args.runs, b, 3), benches))
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for w in wanted:
        PLOTS[w][0](args.runs, out)
        print(f"datasheet: wrote {out}/ds_{w}.png")


if __name__ == "__main__":
    try:
        main()
    except (DataError, KeyError, FileNotFoundError) as err:
        sys.exit(f"datasheet: {err}")
