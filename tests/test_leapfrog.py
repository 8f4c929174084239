"""Tests of meas/leapfrog.py: analytic low-pass answers on the bench's coarse grid, and refused inputs."""
import shutil
from pathlib import Path

import numpy as np
import pytest

from meas import leapfrog
from meas.data import DataError

CASES = Path(__file__).parent / "cases"
# the bench's grid: 20 points a decade from 0.1 to 60 MHz
FREQ = np.logspace(5, np.log10(60e6), int(round(20 * np.log10(600))) + 1)


def butter(f, fc, order=6, dc=0.5):
    """|H| of a Butterworth low-pass of `order`, -3 dB at fc, DC gain `dc` (the doubly terminated ladder's 1/2)."""
    return dc / np.sqrt(1 + (np.asarray(f) / fc) ** (2 * order))


def lp2(f, f0, q):
    """|H| of the second-order low-pass w0^2 / (s^2 + w0/Q s + w0^2), unity at DC."""
    x = np.asarray(f) / f0
    return 1 / np.sqrt((1 - x * x) ** 2 + (x / q) ** 2)


def write(path, scale, *vecs):
    rows = [" ".join(f"{s:.10e} {v[i]:.10e}" for v in vecs) for i, s in enumerate(scale)]
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("fc", [1.4e6, 5.3e6, 9.1e6])
def test_butterworth_known_answer(fc):
    r = leapfrog.lowpass(FREQ, butter(FREQ, fc))
    assert r["f3db"] == pytest.approx(fc, rel=3e-3)
    assert r["dc_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert r["ripple_db"] == pytest.approx(0.0, abs=0.01)
    assert r["droop_db"] == pytest.approx(10 * np.log10(1 + 0.5 ** 12), abs=0.01)
    assert r["att2_db"] == pytest.approx(10 * np.log10(1 + 2 ** 12), abs=0.1)     # 36.12 dB


def test_order_is_seen():
    """A fourth order at the same fc has 24.1 dB at 2 fc, not 36.1: the attenuation follows the slope."""
    r = leapfrog.lowpass(FREQ, butter(FREQ, 5e6, order=4))
    assert r["att2_db"] == pytest.approx(10 * np.log10(1 + 2 ** 8), abs=0.1)


def test_peaking_known_answer():
    """Second order, Q = 1: peak 20 log10(Q / sqrt(1 - 1 / 4Q^2)) = 1.249 dB; -3 dB at x^2 = (1 + sqrt 5) / 2."""
    f0 = 4e6
    r = leapfrog.lowpass(FREQ, lp2(FREQ, f0, 1.0))
    x3 = np.sqrt((1 + np.sqrt(5)) / 2)
    assert r["ripple_db"] == pytest.approx(20 * np.log10(1 / np.sqrt(0.75)), abs=0.02)
    assert r["f3db"] == pytest.approx(x3 * f0, rel=3e-3)
    x2 = 2 * x3
    assert r["att2_db"] == pytest.approx(10 * np.log10((1 - x2 ** 2) ** 2 + x2 ** 2), abs=0.1)


def test_gain_does_not_move_figures():
    """The figures are relative to DC: a factor 2 in gain moves dc_db by 6.02 dB and nothing else."""
    a = leapfrog.lowpass(FREQ, butter(FREQ, 5e6))
    b = leapfrog.lowpass(FREQ, 2 * butter(FREQ, 5e6))
    assert b["dc_db"] - a["dc_db"] == pytest.approx(6.0206, abs=1e-3)
    assert b["f3db"] == pytest.approx(a["f3db"], rel=1e-6)
    assert b["att2_db"] == pytest.approx(a["att2_db"], abs=1e-6)


def test_high_pass_is_refused():
    """A rising response never falls 3 dB below its start."""
    with pytest.raises(DataError, match="does not fall"):
        leapfrog.lowpass(FREQ, 1 / butter(FREQ, 5e6))


def test_sweep_too_short_fails():
    f = FREQ[FREQ < 12e6]
    with pytest.raises(DataError, match="twice the cut-off"):
        leapfrog.lowpass(f, butter(f, 8e6))


def test_sweep_starting_near_cutoff_fails():
    with pytest.raises(DataError, match="decade"):
        leapfrog.lowpass(FREQ, butter(FREQ, 0.5e6))


def test_main_prints_each_code(tmp_path, capsys):
    fcs = {0: 1.5e6, 8: 5.3e6, 15: 9e6}
    for code, fc in fcs.items():
        write(tmp_path / f"leapfrog_c{code}.dat", FREQ, butter(FREQ, fc))
    leapfrog.main(tmp_path)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for code, fc in fcs.items():
        assert float(out[f"f3db_c{code}_mhz"]) == pytest.approx(fc / 1e6, rel=3e-3)
        assert float(out[f"att2_c{code}_db"]) == pytest.approx(36.12, abs=0.1)
    assert float(out["f3db_span"]) == pytest.approx(6.0, rel=5e-3)
    assert float(out["att2_min_db"]) == pytest.approx(36.12, abs=0.1)
    assert float(out["ripple_max_db"]) == pytest.approx(0.0, abs=0.01)


def test_main_worst_ripple_is_the_largest(tmp_path, capsys):
    write(tmp_path / "leapfrog_c0.dat", FREQ, butter(FREQ, 1.5e6))
    write(tmp_path / "leapfrog_c8.dat", FREQ, lp2(FREQ, 4e6, 1.0))
    write(tmp_path / "leapfrog_c15.dat", FREQ, butter(FREQ, 9e6))
    leapfrog.main(tmp_path)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["ripple_max_db"]) == pytest.approx(1.249, abs=0.02)
    assert float(out["ripple_c8_db"]) == pytest.approx(1.249, abs=0.02)


def test_main_missing_file_fails(tmp_path):
    write(tmp_path / "leapfrog_c0.dat", FREQ, butter(FREQ, 1.5e6))
    write(tmp_path / "leapfrog_c8.dat", FREQ, butter(FREQ, 5e6))
    with pytest.raises(DataError, match="no such file"):
        leapfrog.main(tmp_path)


def test_main_garbled_file_fails(tmp_path):
    write(tmp_path / "leapfrog_c0.dat", FREQ, butter(FREQ, 1.5e6))
    shutil.copy(CASES / "garbled.dat", tmp_path / "leapfrog_c8.dat")
    write(tmp_path / "leapfrog_c15.dat", FREQ, butter(FREQ, 9e6))
    with pytest.raises(DataError):
        leapfrog.main(tmp_path)


def test_main_transient_op_fails(tmp_path):
    for code, fc in {0: 1.5e6, 8: 5.3e6, 15: 9e6}.items():
        write(tmp_path / f"leapfrog_c{code}.dat", FREQ, butter(FREQ, fc))
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(DataError, match="Transient op"):
        leapfrog.main(tmp_path)
