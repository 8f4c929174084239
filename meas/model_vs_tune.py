"""`make model-vs-tune` (outside CI): the model's band-pass centres against the transistors' over the 16 codes.

At each corner it runs the transistor `tune` bench and the `model` bench through `signoff sim`, reads the
f0_cN_mhz figures that each prints (tune's post.log of the run at the corner's own temperature, model's
command.log) and prints, per corner, each code's
error 100 |f0_model - f0_tune| / f0_tune and the worst of them (no bar: the aim is 2%).
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

from .data import DataError, emit

CODES = range(16)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(log):
    """Return {name: value} of the `name = number` lines of a bench's log."""
    log = Path(log)
    if not log.is_file():
        raise DataError(f"{log}: no such file")
    out = {}
    for line in log.read_text(errors="replace").splitlines():
        m = FIGURE.match(line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                raise DataError(f"{log}: garbled figure line '{line.strip()}'") from None
    return out


def code_errors(model, tune):
    """Per code, 100 |f0_model - f0_tune| / f0_tune from the two benches' figures."""
    err = {}
    for c in CODES:
        name = f"f0_c{c}_mhz"
        if name not in model or name not in tune:
            raise DataError(f"{name} missing from the {'model' if name not in model else 'tune'} bench")
        if tune[name] <= 0 or model[name] <= 0:
            raise DataError(f"{name}: not positive")
        err[c] = 100 * abs(model[name] - tune[name]) / tune[name]
    return err


TEMP = re.compile(r"^\.temp\s+(\S+)", re.MULTILINE | re.IGNORECASE)


def deck_temp(deck):
    """The .temp of a run's deck (run.sp, or the command bench's header.spice)."""
    deck = Path(deck)
    if not deck.is_file():
        raise DataError(f"{deck}: no such file")
    m = TEMP.search(deck.read_text(errors="replace"))
    if not m:
        raise DataError(f"{deck}: no .temp line")
    return float(m.group(1))


def tune_log(folder, corner, temp):
    """tune's post.log of the run at the corner's own temperature: spec/tune/CORNER, or CORNER_temp_T where the
    rows' temperatures include the corner's own (ss_cold at -20 C, ff_hot at 85 C)."""
    for run in sorted(Path(folder, "spec/tune").glob(f"{corner}*")):
        if (run / "run.sp").is_file() and deck_temp(run / "run.sp") == temp:
            return run / "post.log"
    raise DataError(f"{folder}: no tune run at {corner}, {temp:g} C")


def sim(config, bench, corner, out):
    cmd = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    print("$ " + " ".join(cmd), flush=True)
    res = subprocess.run(cmd)
    if res.returncode != 0:
        raise DataError(f"{' '.join(cmd)}: exit {res.returncode}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--config", default="signoff/mekora.toml")
    ap.add_argument("--corners", default="tt,ss_cold,ff_hot")
    ap.add_argument("--out", default="build/model-vs-tune")
    ap.add_argument("--reuse", action="store_true", help="read the runs already in --out")
    ap.add_argument("--model-runs", help="read the model bench's runs from this folder ({corner} in it) "
                    "instead of running them")
    args = ap.parse_args(argv)
    out = Path(args.out)
    worst_all = 0.0
    for corner in args.corners.split(","):
        model_out = Path(args.model_runs.format(corner=corner)) if args.model_runs else out / f"model-{corner}"
        if not args.reuse:
            sim(args.config, "tune", corner, out / f"tune-{corner}")
            if not args.model_runs:
                sim(args.config, "model", corner, model_out)
        temp = deck_temp(model_out / f"spec/model/{corner}/header.spice")
        tune = figures(tune_log(out / f"tune-{corner}", corner, temp))
        model = figures(model_out / f"spec/model/{corner}/command.log")
        err = code_errors(model, tune)
        for c in CODES:
            print(f"{corner} code {c:2d}: tune {tune[f'f0_c{c}_mhz']:.4g} MHz, model {model[f'f0_c{c}_mhz']:.4g} MHz,"
                  f" {err[c]:.2f}%")
        worst = max(err.values())
        emit(f"f0_worst_err_{corner}_pct", worst)
        worst_all = max(worst_all, worst)
    emit("f0_worst_err_pct", worst_all)


if __name__ == "__main__":
    try:
        main()
    except DataError as err:
        sys.exit(f"model-vs-tune: {err}")
