"""Tests of the model bench's measurement part (meas/model.py, meas/model_vs_tune.py): the parameters of a known
linear pair of CDTAs come back from bench files written from it; missing, garbled or failed runs fail."""
from pathlib import Path

import numpy as np
import pytest

from meas import model, model_vs_tune
from meas.data import DataError

F = np.logspace(6, np.log10(32e6), 8)
S = 2j * np.pi * F
IAC, VAC = model.IAC, model.VAC

# the known circuit: inputs, transfers to z, z's own admittance, loads, Gm tables, x admittances
ZIN = {"n1": (118.0, 0.45e-6, 132.0, 1.47e-6, 1.1e-12), "p2": (123.0, 0.47e-6, 83.0, 1.22e-6, 1.8e-12),
       "n2": (119.0, 0.45e-6, 126.0, 1.48e-6, 1.2e-12)}
H = {"n1": (0.996, 0.2e-9, 0.5e-9), "p2": (1.01, 0.3e-9, 1.3e-9), "n2": (0.995, 0.2e-9, 0.55e-9)}
YZ = {1: (516e3, 139e-15, 89e3, 50e-15, 284e3, 144e-15), 2: (520e3, 140e-15, 95e3, 45e-15, 300e3, 150e-15)}
LOAD = {1: (1456.0, 0.9424e-12), 2: (364.0, 3.7697e-12)}
TX = {"11": (4.5e-9, 3.05e-9, 1.98e-9), "12": (4.66e-9, 2.7e-9, 2.5e-9), "21": (4.58e-9, 2.6e-9, 2.4e-9),
      "22": (4.41e-9, 3.07e-9, 1.91e-9), "23": (4.37e-9, 2.97e-9, 1.98e-9)}
GX = {"12": (4.2e-6, 60e-15), "21": (4.3e-6, 65e-15), "22": (8.3e-6, 20e-15)}
LEVELS = {"v(n1)": 0.2707, "v(z1)": 0.6852, "v(x12)": 0.5996, "v(s1)": 0.2763, "v(p2)": 0.2707, "v(n2)": 0.2707,
          "v(z2)": 0.6851, "v(x21)": 0.5996, "v(s2)": 0.2762, "i(vx11)": 5.5e-7, "i(vx23)": 5.4e-7}


def gm_dc(g, c):
    return {"11": 183e-6, "12": 186e-6, "21": 186e-6, "22": 183e-6, "23": 183e-6}[g] * (4 + c) / 12


def gm(g, c):
    return model.gm_model(F, gm_dc(g, c), *TX[g])


def yload(k):
    r, c = LOAD[k]
    return 1 / (r + 1 / (S * c))


def yx(g):
    return GX[g][0] + S * GX[g][1]


def run(kind, c):
    """The vectors of one AC run of benches/model_cdta.sp on the known circuit."""
    v = {name: np.zeros(len(F), complex) for name in model.AC_VECS}
    yz1, yz2 = model.yz_model(F, *YZ[1]), model.yz_model(F, *YZ[2])
    if kind == "z":
        v["v(z1)"] = IAC / (yz1 + yload(1))
        v["v(z2)"] = IAC / (yz2 + yload(2))
    if kind == "p":
        v["i(van1)"] = np.full(len(F), IAC, complex)
        v["v(n1)"] = model.zin_model(F, *ZIN["n1"]) * IAC
        v["v(z1)"] = -model.h_model(F, *H["n1"]) * IAC / (yz1 + yload(1))
        v["i(vap2)"] = np.full(len(F), IAC, complex)
        v["v(p2)"] = model.zin_model(F, *ZIN["p2"]) * IAC
        v["v(z2)"] = model.h_model(F, *H["p2"]) * IAC / (yz2 + yload(2))
    if kind == "n":
        v["i(van2)"] = np.full(len(F), IAC, complex)
        v["v(n2)"] = model.zin_model(F, *ZIN["n2"]) * IAC
        v["v(z2)"] = -model.h_model(F, *H["n2"]) * IAC / (yz2 + yload(2))
        for name in ("v(x12)", "v(x21)", "v(x22)"):
            v[name] = np.full(len(F), VAC, complex)
    v["i(vz1)"] = yload(1) * v["v(z1)"]
    v["i(vz2)"] = yload(2) * v["v(z2)"]
    for g in model.GM:
        zname, iname = model.GM_PIN[g]
        v[iname] = gm(g, c) * v[f"v({zname})"]
    v["i(vx12)"] -= yx("12") * v["v(x12)"]
    v["i(vx21)"] -= yx("21") * v["v(x21)"]
    v["i(vx22)"] -= yx("22") * v["v(x22)"]
    return v


def write_ac(path, vecs):
    head = "frequency " + " ".join(f"{n} {n}" for n in model.AC_VECS)
    rows = [" ".join([f"{F[i]:.10e}"] + [f"{vecs[n][i].real:.12e} {vecs[n][i].imag:.12e}" for n in model.AC_VECS])
            for i in range(len(F))]
    path.write_text(head + "\n" + "\n".join(rows) + "\n")


def write_bench(folder):
    head = "v(vcode) " + " ".join(model.OP_VECS)
    (folder / "model_op.dat").write_text(head + "\n8.0 " + " ".join(f"{LEVELS[n]:.6e}" for n in model.OP_VECS) + "\n")
    write_ac(folder / "model_c8_p.dat", run("p", 8))
    write_ac(folder / "model_c8_n.dat", run("n", 8))
    for c in model.CODES:
        write_ac(folder / f"model_c{c}_z.dat", run("z", c))


@pytest.fixture
def bench(tmp_path):
    write_bench(tmp_path)
    return tmp_path


def test_known_circuit_comes_back(bench):
    par, f0 = model.extract(bench)
    for pin, vals in ZIN.items():
        for name, val in zip(("r0", "l0", "r1", "l1", "cin"), vals):
            assert par[f"{name}_{pin}"] == pytest.approx(val, rel=2e-3), f"{name}_{pin}"
    for pin, vals in H.items():
        assert par[f"a_{pin}"] == pytest.approx(vals[0], rel=1e-4)
        assert par[f"tp_{pin}"] - par[f"tz_{pin}"] == pytest.approx(vals[2] - vals[1], rel=2e-2)
    for k, vals in YZ.items():
        for name, val in zip(("rz", "cz", "rfa", "cfa", "rfb", "cfb"), vals):
            if name == "cz":
                for c in model.CODES:
                    assert par[f"cz{k}_{c}"] == pytest.approx(val, rel=2e-3), f"cz{k}_{c}"
            else:
                assert par[f"{name}{k}"] == pytest.approx(val, rel=2e-3), f"{name}{k}"
        assert par[f"c{k}"] == pytest.approx(LOAD[k][1], rel=1e-4)
        assert par[f"rl{k}"] == pytest.approx(LOAD[k][0], rel=1e-4)
    for g in model.GM:
        shape = model.gm_model(F, 1.0, par[f"tz{g}"], par[f"tpa{g}"], par[f"tpb{g}"])
        assert np.allclose(shape, model.gm_model(F, 1.0, *TX[g]), rtol=1e-3)
        for c in model.CODES:
            assert par[f"g{g}_{c}"] == pytest.approx(gm_dc(g, c), rel=1e-3), f"g{g}_{c}"
    for g in ("12", "21", "22"):
        assert par[f"gx{g}"] == pytest.approx(GX[g][0], rel=1e-3)
        assert par[f"cx{g}"] == pytest.approx(GX[g][1], rel=1e-3)
    assert par["zref1"] == pytest.approx(0.6852) and par["vg_p2"] == pytest.approx(0.2707)
    assert par["vx12"] == pytest.approx(0.5996) and par["vx11"] == pytest.approx(0.2763)
    # the centre estimate rises with the code about as the Gm does (f0 ~ Gm / sqrt(C1 C2): 19 / 4), a little
    # more, for the magnitude of Gm rises with frequency
    assert 4.5 < f0[15] / f0[0] < 5.5
    assert 8e6 < f0[8] < 20e6


def test_more_capacitance_at_one_code_is_seen(tmp_path):
    write_bench(tmp_path)
    z = run("z", 0)
    yl = yload(1)
    yz = model.yz_model(F, *YZ[1]) + S * 40e-15
    z["v(z1)"] = IAC / (yz + yl)
    z["i(vz1)"] = yl * z["v(z1)"]
    for g in ("11", "12"):
        z[model.GM_PIN[g][1]] = gm(g, 0) * z["v(z1)"]
    write_ac(tmp_path / "model_c0_z.dat", z)
    par, _ = model.extract(tmp_path)
    assert par["cz1_0"] == pytest.approx(YZ[1][1] + 40e-15, rel=1e-2)
    assert par["cz1_8"] == pytest.approx(YZ[1][1], rel=2e-3)


def test_twice_the_gm_is_seen(tmp_path):
    write_bench(tmp_path)
    ref, _ = model.extract(tmp_path)
    z = run("z", 8)
    z["i(vx23)"] = 2 * z["i(vx23)"]
    write_ac(tmp_path / "model_c8_z.dat", z)
    par, _ = model.extract(tmp_path)
    assert par["g23_8"] == pytest.approx(2 * ref["g23_8"], rel=2e-2)


def test_swapped_sign_of_a_transfer_fails(tmp_path):
    write_bench(tmp_path)
    p = run("p", 8)
    p["v(z2)"], p["i(vz2)"] = -p["v(z2)"], -p["i(vz2)"]
    write_ac(tmp_path / "model_c8_p.dat", p)
    with pytest.raises(DataError, match="p2"):
        model.extract(tmp_path)


def test_missing_code_fails(bench):
    (bench / "model_c13_z.dat").unlink()
    with pytest.raises(DataError, match="no such file"):
        model.extract(bench)


def test_garbled_file_fails(bench):
    path = bench / "model_c8_n.dat"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError):
        model.extract(bench)


def test_wrong_columns_fail(bench):
    path = bench / "model_c8_p.dat"
    path.write_text(path.read_text().replace("i(vz1) i(vz1)", "i(vz9) i(vz9)", 1))
    with pytest.raises(DataError, match="columns"):
        model.extract(bench)


def test_short_row_fails(bench):
    path = bench / "model_c2_z.dat"
    lines = path.read_text().splitlines()
    lines[2] = " ".join(lines[2].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError, match="fields"):
        model.extract(bench)


def test_model_card_holds_every_parameter(bench):
    par, _ = model.extract(bench)
    card = model.model_card(par)
    assert card.startswith(".model mekora_bq mekora\n")
    assert card.count("=") == len(par)
    assert "g23_15=" in card and "tpa11=" in card


def test_centres_and_error(tmp_path):
    f = np.logspace(np.log10(0.2e6), np.log10(80e6), 1200)
    s = 2j * np.pi * f
    for c in model.CODES:
        w0, q = 2 * np.pi * (4e6 + 1e6 * c), 1.5 + 0.05 * c
        mag = np.abs(w0 / q * s / (s * s + w0 / q * s + w0 * w0))
        (tmp_path / f"model_bp_c{c}.dat").write_text("".join(f"{a:.10e} {b:.10e}\n" for a, b in zip(f, mag)))
    out = model.centres(tmp_path)
    assert out[8][0] == pytest.approx(12e6, rel=2e-3)
    assert out[8][1] == pytest.approx(1.9, rel=5e-3)
    assert model.f0_error_pct(out[8][0], 12.6e6) == pytest.approx(100 * 0.6 / 12.6, rel=5e-3)
    (tmp_path / "model_bp_c3.dat").unlink()
    with pytest.raises(DataError):
        model.centres(tmp_path)


def test_error_needs_positive_centres():
    with pytest.raises(DataError):
        model.f0_error_pct(12e6, 0.0)


@pytest.mark.parametrize("line", ["Error: no such vector v(z3)", "Note: Transient op started",
                                  "doAnalyses: TRAN:  Timestep too small; Simulation interrupted due to error!"])
def test_failed_ngspice_log_fails(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text(f"Circuit: x\n{line}\nmodel_cdta: done\n")
    with pytest.raises(DataError):
        model.check_log(log, "model_cdta: done")


def test_unfinished_ngspice_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nNote: Dynamic gmin stepping completed\n")
    model.check_log(log)
    with pytest.raises(DataError, match="did not finish"):
        model.check_log(log, "model_cdta: done")


def test_model_vs_tune_known_answer(tmp_path):
    tune = tmp_path / "post.log"
    mod = tmp_path / "command.log"
    tune.write_text("".join(f"f0_c{c}_mhz = {4 + c:.6g}\n" for c in model.CODES) + "lin_err_pct = 1\n")
    mod.write_text("".join(f"f0_c{c}_mhz = {(4 + c) * (1.03 if c == 5 else 1.0):.6g}\n" for c in model.CODES))
    err = model_vs_tune.code_errors(model_vs_tune.figures(mod), model_vs_tune.figures(tune))
    assert max(err.values()) == pytest.approx(3.0, rel=1e-4)
    assert max(err, key=err.get) == 5
    mod.write_text("f0_c0_mhz = 4\n")
    with pytest.raises(DataError, match="missing"):
        model_vs_tune.code_errors(model_vs_tune.figures(mod), model_vs_tune.figures(tune))
    with pytest.raises(DataError):
        model_vs_tune.figures(tmp_path / "none.log")


def test_tune_run_at_the_corners_temperature(tmp_path):
    for name, temp in (("ss_cold_temp_-20", -20), ("ss_cold_temp_85", 85)):
        run = tmp_path / "spec/tune" / name
        run.mkdir(parents=True)
        (run / "run.sp").write_text(f"* tune\n.option reltol=1e-4\n.temp {temp}\n.end\n")
    assert model_vs_tune.tune_log(tmp_path, "ss_cold", -20.0) == tmp_path / "spec/tune/ss_cold_temp_-20/post.log"
    with pytest.raises(DataError, match="no tune run"):
        model_vs_tune.tune_log(tmp_path, "ss_cold", 27.0)
