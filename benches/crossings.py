"""Crossings run once outside CI: signoff sim of each listed bench at each crossing corner, into doc/crossings.md."""
import argparse
import datetime
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "benches/crossings.toml"
# The crossing corners of benches/crossings.toml and what each crosses.
CORNERS = {
    "ss_cold_low": "ss, -20 C, 1.14 V, R and C typical",
    "ff_hot_low": "ff, 85 C, 1.14 V, R and C typical",
    "ff_wcs": "ff, 85 C, 1.26 V, R and C high (wcs)",
    "ff_wcs_low": "ff, 85 C, 1.14 V, R and C high (wcs)",
    "ss_bcs": "ss, -20 C, 1.14 V, R and C low (bcs)",
}
# Each crossing's own temperature, as benches/crossings.toml defines the corner.
TEMPS = {c["name"]: c["temp"] for c in tomllib.loads(Path(CONFIG).read_text())["corner"]}
# Each block's shortest bench, then the filter's mid and tune.
BENCHES = ["tdac_dc", "enable_kick", "cds_dc", "lgm_gm", "loop", "mid", "tune"]


def run(bench, corner, cores=1):
    """One signoff sim in a folder of its own; returns the command, its summary line and the rows' status lines."""
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", str(cores),
           "--out", f"build/crossings/{corner}/{bench}"]
    if bench == "tune":
        # the tuning rows add -20 C and 85 C to each corner; a crossing is run at its own temperature only
        cmd += ["--at", f"temp={TEMPS[corner]}"]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    out = proc.stdout.splitlines()
    summary = [line for line in out if line.startswith(f"{bench} {corner}")]
    rows = [line for line in out if line.startswith("row ")]
    if proc.returncode != 0 or not summary:
        tail = " / ".join((proc.stdout + proc.stderr).strip().splitlines()[-3:])
        return shlex.join(cmd), f"no figures: the run failed (exit {proc.returncode}): {tail}", rows, False
    # every summary line the run printed (a bench run with --at prints its setting after the corner)
    figures = "; ".join(f"{line.split(':', 1)[0][len(bench) + 1:]}: {line.split(':', 1)[1].strip()}" for line in summary)
    return shlex.join(cmd), figures, rows, True


def verdict(rows, ran):
    if not ran:
        return "not run: see figures"
    if not rows:
        return "no row (printed only)"
    missed = [r for r in rows if " missed" in r or "not measured" in r]
    return "missed: " + "; ".join(missed) if missed else "met: " + "; ".join(r.split(",")[0][4:] for r in rows)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", default="doc/crossings.md")
    ap.add_argument("--benches", nargs="*", default=BENCHES)
    ap.add_argument("--corners", nargs="*", default=list(CORNERS))
    ap.add_argument("--jobs", type=int, default=3, help="signoff runs at once")
    ap.add_argument("--cores", type=int, default=2, help="cores given to each run")
    args = ap.parse_args(argv)
    lines = [
        "# Crossings",
        "",
        f"Written by `make crossings` (benches/crossings.py) on {datetime.date.today()}: each block's shortest bench and",
        "the filter's `mid` and `tune`, once, at the crossings that the specification's ranges allow, outside CI, on the",
        "schematic as the project's configuration simulates it (so the CDTA is the extracted layout where the configuration",
        "names one). Figures are the bench's own, as `signoff sim` printed them; the last column holds the rows the bench's",
        "figures feed, met or missed at that corner, as `signoff sim` judged them.",
        "",
        "| crossing | bench | figures | rows | command |",
        "|---|---|---|---|---|",
    ]
    cases = [(corner, bench) for corner in args.corners for bench in args.benches]

    def one(case):
        corner, bench = case
        print(f"crossings: {bench} at {corner}", flush=True)
        return run(bench, corner, args.cores)

    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(one, cases))
    failed = 0
    for (corner, bench), (cmd, figures, rows, ran) in zip(cases, results):
        failed += not ran
        lines.append(f"| {corner}: {CORNERS[corner]} | `{bench}` | {figures} | {verdict(rows, ran)} | `{cmd}` |")
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"crossings: wrote {args.out}; {failed} run(s) failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
