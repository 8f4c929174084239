"""`model` bench: the biquad's Verilog-A model (model/mekora.va) against the transistors, at one corner.

A command bench: signoff runs it once a corner with SIGNOFF_DIR, SIGNOFF_HEADER (the corner's models, options,
temperature and vdd) and SIGNOFF_NETLIST (the cells: the CDTA's extraction, tdac, enable). It
  1. runs benches/model_cdta.sp (both CDTAs open loop, loaded as in the filter, with the real tdac and enable)
     and, beside it on a second core, the transistor filter's `mid` deck (benches/mid.sp) at code 8;
  2. turns the CDTA runs into the model's parameters (mekora_model.inc in SIGNOFF_DIR, one .model card);
  3. runs the model in the filter's fixture (benches/fixture.inc) over the 16 codes, AC;
  4. prints the model's band-pass centre and Q at each code (f0_cN_mhz, q_cN), the transistors' at code 8
     (f0_tr_mhz, q_tr), and f0_err_pct = 100 |f0_c8 - f0_tr| / f0_tr (the row model_f0).
Any ngspice error, a missing or garbled output file, or a fit that does not close exits non-zero.
"""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .data import DataError, emit, read_wrdata
from .response import bandpass

ROOT = Path(__file__).resolve().parent.parent
CODES = range(16)
IAC = 1e-6          # the AC current of every injection in benches/model_cdta.sp
VAC = 1e-3          # the AC voltage of the sources that drive the x outputs
RSRC, CSRC = 2e3, 1e-12     # the input source's impedance (the filter's fixture)
AC_VECS = ["v(n1)", "v(z1)", "v(x12)", "i(van1)", "i(vz1)", "i(vx11)", "i(vx12)", "i(vs1)", "v(p2)", "v(n2)",
           "v(z2)", "v(x21)", "v(x22)", "i(vap2)", "i(van2)", "i(vz2)", "i(vx21)", "i(vx22)", "i(vx23)", "i(vs2)"]
OP_VECS = ["v(n1)", "v(z1)", "v(x12)", "v(s1)", "v(p2)", "v(n2)", "v(z2)", "v(x21)", "v(s2)", "i(vx11)",
           "i(vx23)"]
GM = ["11", "12", "21", "22", "23"]     # CDTA k, output x j
GM_PIN = {"11": ("z1", "i(vx11)"), "12": ("z1", "i(vx12)"), "21": ("z2", "i(vx21)"), "22": ("z2", "i(vx22)"),
          "23": ("z2", "i(vx23)")}


# ---- reading ----

def read_table(path, names, cplx, rows=None):
    """Return (scale, {name: vector}) from a `wrdata` file written with wr_singlescale and wr_vecnames.

    The first line names the columns: the scale, then each vector once (real) or twice (real, imaginary).
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if not lines:
        raise DataError(f"{path}: empty")
    head = lines[0].split()
    want = [n for n in names for _ in range(2 if cplx else 1)]
    if head[1:] != want:
        raise DataError(f"{path}: columns {head[1:]} are not the expected {want}")
    data = []
    for num, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(head):
            raise DataError(f"{path}:{num}: {len(fields)} fields, expected {len(head)}")
        try:
            data.append([float(x) for x in fields])
        except ValueError as err:
            raise DataError(f"{path}:{num}: {err}") from None
    if (rows is None and len(data) < 3) or (rows is not None and len(data) != rows):
        raise DataError(f"{path}: {len(data)} rows, expected {rows or 'three or more'}")
    arr = np.asarray(data)
    if not np.all(np.isfinite(arr)):
        raise DataError(f"{path}: non-finite value")
    if np.any(np.diff(arr[:, 0]) <= 0):
        raise DataError(f"{path}: scale does not rise")
    out = {}
    for k, name in enumerate(names):
        out[name] = arr[:, 1 + 2 * k] + 1j * arr[:, 2 + 2 * k] if cplx else arr[:, 1 + k]
    return arr[:, 0], out


# ---- the CDTA runs ----

def n_current(run, k):
    """Total current into CDTA k's n: the injection's ammeter plus the servo's."""
    return run[f"i(van{k})"] + run[f"i(vs{k})"]


def solve_paths(f, p, n, z):
    """Per frequency, the transfers of the code-8 runs: (H, Y) where H[name] is iz / i(input) and Y[k] z's own
    admittance. z's load current i(vzk) = Hp ip - Hn in - Y v(z) + Iinj, solved over the runs that drive it."""
    H = {"n1": np.zeros(len(f), complex), "p2": np.zeros(len(f), complex), "n2": np.zeros(len(f), complex)}
    Y = {1: np.zeros(len(f), complex), 2: np.zeros(len(f), complex)}
    for i in range(len(f)):
        a = np.array([[-n_current(r, 1)[i], -r["v(z1)"][i]] for r in (p, z)])
        b = np.array([p["i(vz1)"][i], z["i(vz1)"][i] - IAC])
        H["n1"][i], Y[1][i] = np.linalg.solve(a, b)
        a = np.array([[r["i(vap2)"][i], -n_current(r, 2)[i], -r["v(z2)"][i]] for r in (p, n, z)])
        b = np.array([p["i(vz2)"][i], n["i(vz2)"][i], z["i(vz2)"][i] - IAC])
        H["p2"][i], H["n2"][i], Y[2][i] = np.linalg.solve(a, b)
    return H, Y


def z_admittance(z, H, k):
    """z's own admittance at one code from its z run, with the transfers H (code 8) taking out what the servo and
    the inputs' small currents bring to z."""
    iz = z[f"i(vz{k})"] - IAC
    if k == 1:
        iz = iz + H["n1"] * n_current(z, 1)
    else:
        iz = iz - H["p2"] * z["i(vap2)"] + H["n2"] * n_current(z, 2)
    return -iz / z[f"v(z{k})"]


# ---- the model's frequency shapes, and their fits ----

def zin_model(f, r0, l0, r1, l1, cin):
    """Input impedance of a virtual ground: (r0 + s l0 + r1 || s l1) || 1 / (s cin)."""
    s = 2j * np.pi * f
    zr = r0 + s * l0 + r1 * s * l1 / (r1 + s * l1)
    return zr / (1 + s * cin * zr)


def h_model(f, a, tz, tp):
    """Current transfer of an input to z: a (1 + s tz) / (1 + s tp)."""
    s = 2j * np.pi * f
    return a * (1 + s * tz) / (1 + s * tp)


def yz_model(f, rz, cz, rfa, cfa, rfb, cfb):
    """z's own admittance: 1 / rz + s cz + s cfa / (1 + s rfa cfa) + s cfb / (1 + s rfb cfb)."""
    s = 2j * np.pi * f
    return 1 / rz + s * cz + s * cfa / (1 + s * rfa * cfa) + s * cfb / (1 + s * rfb * cfb)


def gm_model(f, gm, tz, tpa, tpb):
    """An x output's transconductance: gm (1 + s tz) / ((1 + s tpa) (1 + s tpb))."""
    s = 2j * np.pi * f
    return gm * (1 + s * tz) / ((1 + s * tpa) * (1 + s * tpb))


def fit(fun, f, data, x0, what, tol=0.03):
    """Least squares of fun(f, *x) against complex data, relative error, x >= 0 (scaled by x0). The fit must
    close within `tol` (rms relative) over the band, else the shape does not describe the circuit."""
    x0 = np.asarray(x0, float)
    scale = np.where(x0 > 0, x0, 1.0)

    def res(u):
        e = (fun(f, *(u * scale)) - data) / np.abs(data)
        return np.concatenate([e.real, e.imag])

    sol = least_squares(res, np.where(x0 > 0, 1.0, 0.0), bounds=(0, np.inf), x_scale=1.0, method="trf")
    rms = float(np.sqrt(np.mean(res(sol.x) ** 2) * 2))
    if not np.isfinite(rms) or rms > tol:
        raise DataError(f"{what}: the fit misses the bench by {100 * rms:.2g}% rms")
    return sol.x * scale, rms


def interp_logf(f, fq, y):
    """Complex y(f) at fq, interpolated in log f (magnitude in log, phase unwrapped); clamped at the ends."""
    lf = np.log(f)
    mag = np.exp(np.interp(np.log(fq), lf, np.log(np.abs(y))))
    ph = np.interp(np.log(fq), lf, np.unwrap(np.angle(y)))
    return mag * np.exp(1j * ph)


def yzpar(par, k, code=None):
    """z's admittance parameters (yz_model's order); with a code, its entry of the cz table."""
    cz = par[f"cz{k}"] if code is None else par[f"cz{k}_{code}"]
    return [par[f"rz{k}"], cz] + [par[f"{n}{k}"] for n in ("rfa", "cfa", "rfb", "cfb")]


def extract(folder):
    """Return the model's parameters (a dict of .model names to values) and the code-8 centre estimate from the
    CDTA runs in `folder`."""
    folder = Path(folder)
    _, op = read_table(folder / "model_op.dat", OP_VECS, cplx=False, rows=1)
    f, p = read_table(folder / "model_c8_p.dat", AC_VECS, cplx=True)
    fr, n = read_table(folder / "model_c8_n.dat", AC_VECS, cplx=True)
    if not np.allclose(fr, f):
        raise DataError("model_c8_n.dat: another frequency grid")
    zr = {}
    for c in CODES:
        fr, zr[c] = read_table(folder / f"model_c{c}_z.dat", AC_VECS, cplx=True)
        if not np.allclose(fr, f):
            raise DataError(f"model_c{c}_z.dat: another frequency grid")
    z8 = zr[8]
    H, Y = solve_paths(f, p, n, z8)
    par = {}
    i8 = 0
    # rest levels at mid code
    par["vg_n1"] = op["v(n1)"][i8]
    par["vg_p2"] = op["v(p2)"][i8]
    par["vg_n2"] = op["v(n2)"][i8]
    par["zref1"] = op["v(z1)"][i8]
    par["zref2"] = op["v(z2)"][i8]
    # input impedances and the transfers to z
    zin = {"n1": p["v(n1)"] / n_current(p, 1), "p2": p["v(p2)"] / p["i(vap2)"], "n2": n["v(n2)"] / n_current(n, 2)}
    fits = {}
    for pin in ("n1", "p2", "n2"):
        zz = zin[pin]
        w0 = 2 * np.pi * f[0]
        l_lo = zz[0].imag / w0
        x0 = [zz[0].real, 0.25 * l_lo, max(zz[-1].real - zz[0].real, 10.0), 0.75 * l_lo, 0.2e-12]
        (r0, l0, r1, l1, cin), _ = fit(zin_model, f, zz, x0, f"input {pin}: impedance")
        par.update({f"r0_{pin}": r0, f"l0_{pin}": l0, f"r1_{pin}": r1, f"l1_{pin}": l1, f"cin_{pin}": cin})
        hh = H[pin]
        wm = 2 * np.pi * f[len(f) // 2]
        x0 = [abs(hh[0]), 0.1e-9, max(np.tan(-np.angle(hh[len(f) // 2])) / wm, 0.1e-9)]
        (a, tz, tp), _ = fit(h_model, f, hh, x0, f"input {pin}: transfer to z")
        par.update({f"a_{pin}": a, f"tz_{pin}": tz, f"tp_{pin}": tp})
        fits[pin] = (r0, l0, r1, l1, cin, a, tz, tp)
    # z's own admittance at mid code
    for k in (1, 2):
        yy = z_admittance(z8, H, k)
        w0, w1 = 2 * np.pi * f[0], 2 * np.pi * f[-1]
        cz = max(yy[-1].imag / w1 * 0.8, 1e-15)
        cf = max(yy[0].imag / w0 - cz, 2e-15)
        rf = 1 / max(yy[-1].real, 1e-7)
        x0 = [1 / yy[0].real, cz, 0.5 * rf, 0.3 * cf, 1.5 * rf, 0.7 * cf]
        sol, _ = fit(yz_model, f, yy, x0, f"z{k}: admittance")
        par.update(dict(zip([f"{n}{k}" for n in ("rz", "cz", "rfa", "cfa", "rfb", "cfb")], sol)))
    # C1 and C2 with their leads, from z's load at mid code (R C of a unit where it is flat: the top of the band)
    loads = {1: z8["v(z1)"] / z8["i(vz1)"], 2: z8["v(z2)"] / z8["i(vz2)"]}
    # the centre at each code: first from the loop's magnitudes, then the tables at that frequency
    zs = lambda fq: RSRC / (1 + 2j * np.pi * fq * RSRC * CSRC)
    gmf = {c: {g: zr[c][GM_PIN[g][1]] / zr[c][f"v({GM_PIN[g][0]})"] for g in GM} for c in CODES}
    f0 = {}
    for c in CODES:
        fq = 10e6
        for _ in range(6):
            g11 = interp_logf(f, fq, gmf[c]["11"])
            g23 = interp_logf(f, fq, gmf[c]["23"])
            hp = h_model(fq, *fits["p2"][5:])
            hn = h_model(fq, *fits["n1"][5:])
            div = zs(fq) / (zs(fq) + zin_model(fq, *fits["p2"][:5]))
            wq = 2 * np.pi * fq
            c1t = -1 / (wq * interp_logf(f, fq, loads[1]).imag) + yz_model(fq, *yzpar(par, 1)).imag / wq
            c2t = -1 / (wq * interp_logf(f, fq, loads[2]).imag) + yz_model(fq, *yzpar(par, 2)).imag / wq
            fq = np.sqrt(abs(g11 * hp * div) * abs(g23 * hn) / (c1t * c2t)) / (2 * np.pi)
        f0[c] = fq
    lf = np.log(f)
    for k in (1, 2):
        cap = -1 / (2 * np.pi * f * loads[k].imag)
        par[f"c{k}"] = float(np.interp(np.log(f0[8]), lf, cap))
        par[f"rl{k}"] = float(np.interp(np.log(f0[8]), lf, loads[k].real))
    # x outputs: the shape of Gm over frequency at mid code, the tables at each code's centre
    for g in GM:
        gg = gmf[8][g]
        (_, tz, tpa, tpb), _ = fit(gm_model, f, gg, [abs(gg[0]), 4e-9, 3e-9, 2e-9], f"x{g}: Gm against frequency")
        par.update({f"tz{g}": tz, f"tpa{g}": tpa, f"tpb{g}": tpb})
        shape = gm_model(f, 1.0, tz, tpa, tpb)
        for c in CODES:
            par[f"g{g}_{c}"] = abs(interp_logf(f, f0[c], gmf[c][g] / shape))
    # z's capacitance at each code's centre: the shape of mid code plus a table entry that takes up the
    # difference (the transconductor's input capacitance follows its bias, about 35 fF more at code 0 than at 8)
    for k in (1, 2):
        base = par[f"cz{k}"]
        for c in CODES:
            wc = 2 * np.pi * f0[c]
            yc = z_admittance(zr[c], H, k)
            cc = float(np.interp(np.log(f0[c]), lf, yc.imag / (2 * np.pi * f)))
            par[f"cz{k}_{c}"] = max(base + cc - yz_model(f0[c], *yzpar(par, k)).imag / wc, 0.0)
        del par[f"cz{k}"]
    # output conductance and capacitance at mid code's centre, from the z and n runs (ix = g v(z) - Yx v(x)):
    # lp/bp type from x2 of CDTA1 and x1 of CDTA2, the outputs into virtual grounds from x2 of CDTA2 (x1 of
    # CDTA1 and x3 of CDTA2 hold the servos)
    yx = {}
    for g, vx in (("12", "v(x12)"), ("21", "v(x21)"), ("22", "v(x22)")):
        vz, ix = f"v({GM_PIN[g][0]})", GM_PIN[g][1]
        yx[g] = np.zeros(len(f), complex)
        for i in range(len(f)):
            a = np.array([[r[vz][i], -r[vx][i]] for r in (z8, n)])
            _, yx[g][i] = np.linalg.solve(a, np.array([z8[ix][i], n[ix][i]]))
    yx["11"] = yx["22"]
    yx["23"] = yx["22"]
    level = {"11": op["v(s1)"][i8], "12": op["v(x12)"][i8], "21": op["v(x21)"][i8], "22": op["v(n2)"][i8],
             "23": op["v(s2)"][i8]}
    for g in GM:
        par[f"gx{g}"] = max(float(np.interp(np.log(f0[8]), lf, yx[g].real)), 0.0)
        par[f"cx{g}"] = max(float(np.interp(np.log(f0[8]), lf, yx[g].imag / (2 * np.pi * f))), 0.0)
        par[f"vx{g}"] = level[g]
    for name, v in par.items():
        if not np.isfinite(v) or v < 0:
            raise DataError(f"parameter {name} = {v}: not a finite, non-negative number")
    return par, f0


def model_card(par, name="mekora_bq"):
    """The .model card of the Verilog-A module `mekora` with these parameters."""
    lines = [f".model {name} mekora"]
    items = [f"{k}={v:.8g}" for k, v in par.items()]
    for i in range(0, len(items), 6):
        lines.append("+ " + " ".join(items[i:i + 6]))
    return "\n".join(lines) + "\n"


# ---- the response of each code ----

def centres(folder, codes=CODES, stem="model_bp_c"):
    """Return {code: (f0, q)} from the band-pass magnitude files stemN.dat (frequency, |bp / iin|)."""
    out = {}
    for c in codes:
        freq, (mag,) = read_wrdata(Path(folder) / f"{stem}{c}.dat", 1)
        f0, _, q = bandpass(freq, mag)
        out[c] = (f0, q)
    return out


def f0_error_pct(f_model, f_tr):
    """100 |f_model - f_tr| / f_tr."""
    if not (f_tr > 0 and f_model > 0):
        raise DataError("centre frequencies must be positive")
    return 100 * abs(f_model - f_tr) / f_tr


# ---- running ngspice ----

LOG_FAIL = re.compile(r"\berror\b|transient op|simulation interrupted|aborted|singular matrix|no convergence",
                      re.IGNORECASE)


def check_log(log, done=None):
    """Raise DataError if an ngspice log shows an error, a fallback to a transient start, or lacks `done`."""
    text = Path(log).read_text(errors="replace")
    for line in text.splitlines():
        if LOG_FAIL.search(line):
            raise DataError(f"{log}: {line.strip()}")
    if done is not None and done not in text:
        raise DataError(f"{log}: the deck did not finish ('{done}' missing)")


def compose(deck, out, includes, subst=()):
    """Write `deck` to `out` with its title line first, then `.include` of each of `includes`."""
    text = Path(deck).read_text()
    for a, b in subst:
        if a not in text:
            raise DataError(f"{deck}: no '{a}' to replace")
        text = text.replace(a, b)
    title, rest = text.split("\n", 1)
    inc = "".join(f".include {p}\n" for p in includes)
    Path(out).write_text(f"{title}\n{inc}{rest}")


def start(folder, deck):
    log = open(Path(folder) / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def finish(job, folder, done=None, timeout=1800):
    proc, log = job
    try:
        rc = proc.wait(timeout=timeout)
    finally:
        log.close()
    if rc != 0:
        raise DataError(f"{folder}/run.log: ngspice exit {rc}")
    check_log(Path(folder) / "run.log", done)


MODEL_DECK = """* model_sim: the Verilog-A model of the biquad in the filter's fixture, band-pass AC at each code
.include {header}
.include {card}
.subckt mekora in lp bp iref en d0 d1 d2 d3 vdd vss
nbq in lp bp iref en d0 d1 d2 d3 vdd vss mekora_bq
.ends mekora
.param code=0
.include {fixture}
iin vret in dc 0 ac 1
ven ens 0 dc {{vdd}}
.control
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  op
  let vr = v(in)
  alter vret dc = $&vr
  ac dec 400 0.2meg 80meg
  let hbp = v(bp) / 500
  set fname = model_bp_c{{$code}}.dat
  wrdata $fname mag(hbp)
  destroy all
end
echo "model_sim: done"
.endc
.end
"""


def main():
    t0 = time.time()
    env = {k: os.environ.get(k) for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        raise DataError(f"not run by signoff: {', '.join(missing)} unset")
    top = Path(env["SIGNOFF_DIR"])
    header, cells = Path(env["SIGNOFF_HEADER"]).resolve(), Path(env["SIGNOFF_NETLIST"]).resolve()
    dirs = {k: top / k for k in ("cdta", "mid", "model")}
    for d in dirs.values():
        d.mkdir(parents=True, exist_ok=True)
    compose(ROOT / "benches/model_cdta.sp", dirs["cdta"] / "run.sp", [header, cells])
    compose(ROOT / "benches/mid.sp", dirs["mid"] / "run.sp", [header, cells],
            [(".include spice/mekora.spice", f".include {ROOT / 'spice/mekora.spice'}"),
             (".include benches/fixture.inc", f".include {ROOT / 'benches/fixture.inc'}")])
    jobs = {"cdta": start(dirs["cdta"], dirs["cdta"] / "run.sp"), "mid": start(dirs["mid"], dirs["mid"] / "run.sp")}
    errors = []
    for name, done in (("mid", None), ("cdta", "model_cdta: done")):
        try:
            finish(jobs[name], dirs[name], done)
        except DataError as err:
            errors.append(str(err))
    if errors:
        raise DataError("; ".join(errors))
    t_tr = time.time() - t0
    par, f0_est = extract(dirs["cdta"])
    card = top / "mekora_model.inc"
    card.write_text("* the biquad model's parameters at this corner (meas/model.py, from benches/model_cdta.sp)\n"
                    + model_card(par))
    (dirs["model"] / "run.sp").write_text(MODEL_DECK.format(header=header, card=card,
                                                            fixture=ROOT / "benches/fixture.inc"))
    finish(start(dirs["model"], dirs["model"] / "run.sp"), dirs["model"], "model_sim: done", timeout=600)
    model = centres(dirs["model"])
    freq, (bp, _lp) = read_wrdata(dirs["mid"] / "mid.dat", 2)
    f_tr, _, q_tr = bandpass(freq, bp)

    for c in CODES:
        emit(f"f0_c{c}_mhz", model[c][0] / 1e6)
        emit(f"q_c{c}", model[c][1])
    emit("f0_tr_mhz", f_tr / 1e6)
    emit("q_tr", q_tr)
    emit("f0_est_c8_mhz", f0_est[8] / 1e6)
    emit("gm11_c8_us", par["g11_8"] * 1e6)
    emit("gm23_c8_us", par["g23_8"] * 1e6)
    emit("cz1_c8_ff", par["cz1_8"] * 1e15)
    emit("cz2_c8_ff", par["cz2_8"] * 1e15)
    emit("rz1_kohm", par["rz1"] / 1e3)
    emit("r0_p2_ohm", par["r0_p2"])
    emit("q_err_pct", 100 * abs(model[8][1] - q_tr) / q_tr)
    emit("f0_err_pct", f0_error_pct(model[8][0], f_tr))
    emit("transistor_runs_s", t_tr)
    emit("wall_s", time.time() - t0)


if __name__ == "__main__":
    try:
        main()
    except (DataError, OSError, subprocess.SubprocessError, np.linalg.LinAlgError) as err:
        sys.exit(f"model: {err}")
