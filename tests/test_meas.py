"""Tests of the measurement scripts: known answers, worst-of picks in both orders, and refused inputs."""
from pathlib import Path

import numpy as np
import pytest

from meas import hd3, mid, tune, wake
from meas.data import DataError, read_wrdata
from meas.envelope import lockin, settle_time
from meas.harmonics import harmonics_dbc
from meas.response import NoPeak, bandpass, peak

CASES = Path(__file__).parent / "cases"


def bp_mag(f, f0, q):
    """|H| of the biquad band-pass w0/Q s / (s^2 + w0/Q s + w0^2), unity at f0."""
    s = 2j * np.pi * f
    w0 = 2 * np.pi * f0
    return np.abs(w0 / q * s / (s * s + w0 / q * s + w0 * w0))


def write(path, scale, *vecs):
    rows = [" ".join(f"{s:.10e} {v[i]:.10e}" for v in vecs) for i, s in enumerate(scale)]
    path.write_text("\n".join(rows) + "\n")


FREQ = np.logspace(6, np.log10(4e7), 400)


# ---- reading data ----

def test_missing_file_fails(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        read_wrdata(tmp_path / "none.dat", 1)


def test_garbled_value_fails():
    with pytest.raises(DataError):
        read_wrdata(CASES / "garbled.dat", 1)


def test_short_row_fails():
    with pytest.raises(DataError, match="fields"):
        read_wrdata(CASES / "short_row.dat", 2)


def test_empty_file_fails(tmp_path):
    (tmp_path / "e.dat").write_text("")
    with pytest.raises(DataError, match="too few"):
        read_wrdata(tmp_path / "e.dat", 1)


# ---- band-pass figures ----

@pytest.mark.parametrize("f0,q", [(12e6, 2.0), (4.5e6, 1.6), (19e6, 2.4)])
def test_bandpass_known_answer(f0, q):
    mf0, pk, mq = bandpass(FREQ, bp_mag(FREQ, f0, q))
    assert mf0 == pytest.approx(f0, rel=2e-3)
    assert mq == pytest.approx(q, rel=5e-3)
    assert pk == pytest.approx(0.0, abs=0.02)


def test_bandpass_gain_sign():
    """A 6 dB gain shows as +6 dB, and a loss as -6 dB: the sign is kept."""
    assert bandpass(FREQ, 2 * bp_mag(FREQ, 12e6, 2))[1] == pytest.approx(6.02, abs=0.03)
    assert bandpass(FREQ, 0.5 * bp_mag(FREQ, 12e6, 2))[1] == pytest.approx(-6.02, abs=0.03)


def test_peak_at_sweep_edge_fails():
    with pytest.raises(DataError, match="edge"):
        peak(FREQ, bp_mag(FREQ, 60e6, 2))


def test_no_3db_edge_fails():
    with pytest.raises(DataError, match="both sides"):
        bandpass(FREQ, bp_mag(FREQ, 12e6, 0.3))


def figures(text):
    return dict(l.split(" = ") for l in text.split("\n") if " = " in l)


def test_mid_main(tmp_path, capsys):
    write(tmp_path / "mid.dat", FREQ, bp_mag(FREQ, 11e6, 2.2), np.full_like(FREQ, 1.0))
    mid.main(tmp_path)
    out = figures(capsys.readouterr().out)
    assert float(out["q"]) == pytest.approx(2.2, rel=5e-3)
    assert float(out["f0_mhz"]) == pytest.approx(11.0, rel=2e-3)
    assert float(out["bp_peak_found"]) == 1
    assert float(out["lp_dc_db"]) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("lp_gain,db", [(0.5, -6.02), (2.0, 6.02)])
def test_mid_lp_dc_gain_sign(tmp_path, capsys, lp_gain, db):
    """The low-pass DC gain is the first sample's, in dB with its sign (a loss and a gain both ways)."""
    lp = np.full_like(FREQ, 1.0)
    lp[0] = lp_gain
    write(tmp_path / "mid.dat", FREQ, bp_mag(FREQ, 11e6, 2.2), lp)
    mid.main(tmp_path)
    assert float(figures(capsys.readouterr().out)["lp_dc_db"]) == pytest.approx(db, abs=0.01)


@pytest.mark.parametrize("bp", [bp_mag(FREQ, 60e6, 2), bp_mag(FREQ, 12e6, 0.3)])
def test_mid_no_peak_is_a_figure(tmp_path, capsys, bp):
    """A response with no band-pass peak (at the sweep's edge, or too flat for -3 dB points on both sides) is a
    measured outcome: bp_peak_found = 0, the low-pass DC gain still printed, and no f0 or Q."""
    write(tmp_path / "mid.dat", FREQ, bp, np.full_like(FREQ, 1e-3))
    mid.main(tmp_path)
    out = figures(capsys.readouterr().out)
    assert float(out["bp_peak_found"]) == 0
    assert float(out["lp_dc_db"]) == pytest.approx(-60.0, abs=0.01)
    assert "q" not in out and "f0_mhz" not in out


def test_mid_garbled_or_missing_fails(tmp_path):
    """A garbled or missing data file is no 'no peak': it fails."""
    with pytest.raises(DataError):
        mid.main(tmp_path)
    (tmp_path / "mid.dat").write_text((CASES / "garbled.dat").read_text())
    with pytest.raises(DataError) as err:
        mid.main(tmp_path)
    assert not isinstance(err.value, NoPeak)


# ---- tuning line ----

def test_line_error_straight_is_zero():
    assert tune.line_error_pct(4 + np.arange(16) * 1.0) == pytest.approx(0.0, abs=1e-12)


def test_line_error_worst_in_both_orders():
    """The larger of two bumps is reported wherever it stands."""
    base = 4 + np.arange(16) * 1.0
    a = base.copy()
    a[3] *= 1.05
    a[12] *= 0.98
    b = base.copy()
    b[3] *= 1.02
    b[12] *= 0.95
    assert tune.line_error_pct(a) == pytest.approx(5.0, rel=1e-9)
    assert tune.line_error_pct(b) == pytest.approx(5.0, rel=1e-9)


def test_line_error_square_root_law():
    """f0 following sqrt(4 + code) departs from the line by about 7%: what the linear Gm is for."""
    f = np.sqrt(4 + np.arange(16))
    assert 6 < tune.line_error_pct(f) < 8


def test_tune_main_needs_every_code(tmp_path):
    for code in range(15):
        write(tmp_path / f"tune_c{code}.dat", FREQ, bp_mag(FREQ, (4 + code) * 1e6, 2))
    with pytest.raises(DataError, match="tune_c15"):
        tune.main(tmp_path)


def test_tune_main_known(tmp_path, capsys):
    for code in range(16):
        write(tmp_path / f"tune_c{code}.dat", FREQ, bp_mag(FREQ, (4 + code) * 1e6, 2))
    tune.main(tmp_path)
    out = figures(capsys.readouterr().out)
    assert float(out["f0_lo_mhz"]) == pytest.approx(4.0, rel=2e-3)
    assert float(out["f0_hi_mhz"]) == pytest.approx(19.0, rel=2e-3)
    assert float(out["lin_err_pct"]) < 0.3


# ---- envelope and wake-up ----

F_TONE = 10e6


def tone(t, env, phase=0.3):
    return env * np.sin(2 * np.pi * F_TONE * t + phase) + 2e-6  # with a DC offset the lock-in must reject


def test_lockin_amplitude_and_dc_rejection():
    t = np.linspace(0, 1e-6, 20001)
    c, a = lockin(t, tone(t, 7e-6), F_TONE)
    assert np.allclose(a, 7e-6, rtol=1e-3)


def test_settle_known_exponential():
    """Envelope 1 - exp(-(t - t0)/tau) enters the 1 dB band at 2.216 tau after t0."""
    t0, tau = 200e-9, 60e-9
    t = np.linspace(0, 1.5e-6, 60001)
    env = np.where(t > t0, 1 - np.exp(-(t - t0) / tau), 0.0) * 10e-6
    c, a = lockin(t, tone(t, env), F_TONE)
    settle, ok = settle_time(c, a, 10e-6, t0)
    assert ok
    assert settle == pytest.approx(2.216 * tau, abs=8e-9)


def test_settle_from_above_and_below():
    """An overshoot settles like an undershoot: both sides of the band count."""
    t0 = 100e-9
    t = np.linspace(0, 1.2e-6, 48001)
    for sign in (+1, -1):
        env = np.where(t > t0, 1 + sign * 0.5 * np.exp(-(t - t0) / 50e-9), 0.0)
        c, a = lockin(t, tone(t, env), F_TONE)
        settle, ok = settle_time(c, a, 1.0, t0)
        # 0.5 exp(-x) falls to the band's edge: 10^(1/20) - 1 = 0.122 above, 1 - 10^(-1/20) = 0.109 below.
        limit = 0.122 if sign > 0 else 0.109
        assert settle == pytest.approx(50e-9 * np.log(0.5 / limit), abs=8e-9)


def test_settle_not_reached_is_flagged():
    t = np.linspace(0, 1e-6, 40001)
    env = np.where(t > 1e-7, 0.5, 0.0)
    c, a = lockin(t, tone(t, env), F_TONE)
    settle, ok = settle_time(c, a, 1.0, 1e-7)
    assert not ok
    assert settle > 8e-7


def test_wake_final_from_steady_run_not_end_of_record(tmp_path, capsys):
    """Second plan review, case 1: a slow drift at the end of the wake-up run must not be taken as final."""
    t = np.linspace(0, 1.2e-6, 48001)
    t0 = 200.5e-9
    env = np.where(t > t0, 8e-6 - 2e-6 * np.exp(-(t - t0) / 1.7e-6), 0.0)
    env = np.where(t > t0, env * (1 - np.exp(-(t - t0) / 30e-9)), 0.0)
    write(tmp_path / "wake.dat", t, tone(t, env), np.zeros_like(t))
    write(tmp_path / "steady.dat", t, tone(t, np.full_like(t, 8e-6)))
    wake.main(["--tone", "10e6", "--edge", str(t0), "--amp", "10e-6", str(tmp_path)])
    out = capsys.readouterr().out
    figs = figures(out)
    # 1 dB below 8 uA is 7.13 uA: 8 - 2 exp(-x/1.7 us) reaches it at 1.7 us x ln(2/0.87) = 1.41 us: past the record.
    assert "lower bound" in out
    assert float(figs["settle_ns"]) > 900
    assert float(figs["bp_gain_db"]) == pytest.approx(20 * np.log10(0.8), abs=0.01)


def test_wake_iret_peak_after_edge_only(tmp_path, capsys):
    t = np.linspace(0, 1e-6, 40001)
    iret = np.where(t < 1e-7, 50e-6, 0.0) + np.where((t > 3e-7) & (t < 3.1e-7), -20e-6, 0.0)
    write(tmp_path / "wake.dat", t, tone(t, np.full_like(t, 5e-6)), iret)
    write(tmp_path / "steady.dat", t, tone(t, np.full_like(t, 5e-6)))
    wake.main(["--tone", "10e6", "--edge", "2e-7", "--amp", "10e-6", str(tmp_path)])
    figs = figures(capsys.readouterr().out)
    assert float(figs["iret_peak_ua"]) == pytest.approx(20.0, rel=1e-6)


# ---- harmonics ----

def test_hd3_known_answer():
    f = 2e6
    t = np.sort(np.concatenate((np.linspace(0, 5e-6, 9000), np.random.default_rng(1).uniform(0, 5e-6, 3000))))
    x = 10e-6 * np.sin(2 * np.pi * f * t) + 0.1e-6 * np.sin(3 * 2 * np.pi * f * t + 1.0) \
        + 0.02e-6 * np.cos(2 * 2 * np.pi * f * t) + 3e-6
    h = harmonics_dbc(t, x, f, 4)
    assert h[3] == pytest.approx(-40.0, abs=0.1)
    assert h[2] == pytest.approx(-54.0, abs=0.1)


def test_hd3_main_short_record_fails(tmp_path):
    t = np.linspace(0, 1e-6, 1000)
    write(tmp_path / "hd3.dat", t, np.sin(2 * np.pi * 2e6 * t))
    with pytest.raises(DataError, match="shorter"):
        hd3.main(["--tone", "2e6", "--periods", "4", str(tmp_path)])


# ---- noise ----

def test_noise_white_band_known_answer():
    from meas.noise import band_rms
    f = np.linspace(1e6, 40e6, 3901)
    d = np.full_like(f, 20e-12)  # 20 pA/sqrt(Hz) over 2 MHz is 28.3 nA rms
    assert band_rms(f, d, 11.3e6, 13.3e6) == pytest.approx(20e-12 * np.sqrt(2e6), rel=1e-9)


def test_noise_band_outside_sweep_fails():
    from meas.noise import band_rms
    f = np.linspace(1e6, 40e6, 100)
    with pytest.raises(DataError, match="inside"):
        band_rms(f, np.ones_like(f), 0.5e6, 2.5e6)


# ---- out-of-band tone (blocker) ----

from meas import blocker  # noqa: E402

F_W = 12e6


def blocker_records(tmp_path, a_alone, a_2f0, a_4f0, f_rec=F_W, f_ac=F_W):
    """Write the blocker bench's four files: an AC response peaking at f_ac, and three records whose wanted tone
    at f_rec has the given amplitudes, each with a 30 uA tone at its multiple of f0 and a DC offset."""
    write(tmp_path / "blocker_ac.dat", FREQ, bp_mag(FREQ, f_ac, 2))
    t = np.linspace(0, 16 / f_rec, 16 * 400 + 1)
    for name, a, k in (("alone", a_alone, 0), ("2f0", a_2f0, 2), ("4f0", a_4f0, 4)):
        x = a * np.sin(2 * np.pi * f_rec * t + 0.4) + 1e-6
        if k:
            x = x + 30e-6 * 0.3 * np.sin(2 * np.pi * k * f_rec * t + 1.1)
        write(tmp_path / f"blocker_{name}.dat", t, x, np.full_like(t, f_rec))


def blocker_figures(tmp_path, capsys):
    blocker.main(["--amp", "5e-6", "--periods", "8", str(tmp_path)])
    return {k: float(v) for k, v in (l.split(" = ") for l in capsys.readouterr().out.split("\n") if " = " in l)}


def test_tone_amplitude_known_answer_rejects_multiples():
    t = np.linspace(0, 10 / F_W, 4001)
    x = 3e-6 * np.cos(2 * np.pi * F_W * t) + 30e-6 * np.sin(2 * np.pi * 2 * F_W * t) + 5e-6
    assert blocker.tone_amplitude(t, x, F_W, 8) == pytest.approx(3e-6, rel=1e-3)


def test_blocker_known_answer(tmp_path, capsys):
    """Alone 5 uA (0 dB); 2 f0 case 10% up (+0.828 dB); 4 f0 case 20% down (-1.938 dB): worst 1.938 dB."""
    blocker_records(tmp_path, 5e-6, 5.5e-6, 4e-6)
    fig = blocker_figures(tmp_path, capsys)
    assert fig["gain_alone_db"] == pytest.approx(0.0, abs=0.01)
    assert fig["shift_2f0_db"] == pytest.approx(0.828, abs=0.01)
    assert fig["shift_4f0_db"] == pytest.approx(-1.938, abs=0.01)
    assert fig["gain_shift_db"] == pytest.approx(1.938, abs=0.01)
    assert fig["f0_mhz"] == pytest.approx(12.0, rel=1e-9)


def test_blocker_worst_in_both_orders(tmp_path, capsys):
    """The larger shift is picked whichever case holds it, and a rise counts as much as a fall."""
    blocker_records(tmp_path, 5e-6, 4e-6, 5.5e-6)
    assert blocker_figures(tmp_path, capsys)["gain_shift_db"] == pytest.approx(1.938, abs=0.01)
    blocker_records(tmp_path, 5e-6, 6.5e-6, 4.5e-6)
    assert blocker_figures(tmp_path, capsys)["gain_shift_db"] == pytest.approx(2.279, abs=0.01)
    assert blocker.worst_shift([0.5, -0.7]) == pytest.approx(0.7)
    assert blocker.worst_shift([-0.7, 0.5]) == pytest.approx(0.7)


def test_blocker_missing_record_fails(tmp_path):
    blocker_records(tmp_path, 5e-6, 5e-6, 5e-6)
    (tmp_path / "blocker_4f0.dat").unlink()
    with pytest.raises(DataError, match="no such file"):
        blocker.main(["--amp", "5e-6", "--periods", "8", str(tmp_path)])


def test_blocker_garbled_record_fails(tmp_path):
    blocker_records(tmp_path, 5e-6, 5e-6, 5e-6)
    (tmp_path / "blocker_2f0.dat").write_text((CASES / "garbled.dat").read_text())
    with pytest.raises(DataError):
        blocker.main(["--amp", "5e-6", "--periods", "8", str(tmp_path)])


def test_blocker_tone_off_centre_fails(tmp_path):
    """A tone not at the AC centre (a failed centre search left a default) gives no figure."""
    blocker_records(tmp_path, 5e-6, 5e-6, 5e-6, f_rec=10e6, f_ac=12e6)
    with pytest.raises(DataError, match="not the AC centre"):
        blocker.main(["--amp", "5e-6", "--periods", "8", str(tmp_path)])


def test_blocker_short_record_fails(tmp_path):
    blocker_records(tmp_path, 5e-6, 5e-6, 5e-6)
    t = np.linspace(0, 4 / F_W, 1601)
    write(tmp_path / "blocker_alone.dat", t, np.sin(2 * np.pi * F_W * t), np.full_like(t, F_W))
    with pytest.raises(DataError, match="shorter"):
        blocker.main(["--amp", "5e-6", "--periods", "8", str(tmp_path)])
