"""Tests of the compression and DC-range measurement."""
import numpy as np
import pytest

from meas import compress
from meas.data import DataError


def test_compression_point_known_answer():
    # gain falls 0.5 dB at 8 and 2 dB at 16: -1 dB lies a third of the way in log between them
    amps = [1, 2, 4, 8, 16]
    gains = 10 ** (np.array([0, 0, -0.1, -0.5, -2.0]) / 20)
    level, reached = compress.compression_point(amps, gains)
    assert reached
    assert level == pytest.approx(np.exp(np.log(8) + (1 / 3) * np.log(2)), rel=1e-9)


def test_compression_point_first_crossing_whatever_follows():
    # a gain that dips below -1 dB and comes back is compressed at the first dip, not the last
    amps = [1, 2, 4, 8]
    gains = 10 ** (np.array([0, -2.0, -0.2, -3.0]) / 20)
    level, reached = compress.compression_point(amps, gains)
    assert reached and level < 2


def test_compression_point_never_reached_is_a_lower_bound():
    level, reached = compress.compression_point([1, 2, 4], [1.0, 1.05, 1.1])
    assert level == 4 and not reached


@pytest.mark.parametrize("amps, gains", [([1], [1.0]), ([2, 1], [1.0, 1.0]), ([1, 2], [1.0, -1.0])])
def test_compression_point_refuses_bad_input(amps, gains):
    with pytest.raises(DataError):
        compress.compression_point(amps, gains)


def test_dc_range_known_answer_both_sides():
    # unity gain that halves beyond +12 uA and beyond -20 uA: the range is the nearer side, 12 uA
    iin = np.linspace(-40e-6, 40e-6, 161)
    ilp = np.where(iin > 12e-6, 12e-6 + 0.5 * (iin - 12e-6), np.where(iin < -20e-6, -20e-6 + 0.5 * (iin + 20e-6), iin))
    span, inside = compress.dc_range(iin, -ilp)
    assert inside
    assert span == pytest.approx(12.5e-6, abs=0.6e-6)


def test_dc_range_swapped_sides_gives_the_nearer_side_again():
    iin = np.linspace(-40e-6, 40e-6, 161)
    ilp = np.where(iin < -12e-6, -12e-6 + 0.5 * (iin + 12e-6), np.where(iin > 20e-6, 20e-6 + 0.5 * (iin - 20e-6), iin))
    span, inside = compress.dc_range(iin, ilp)
    assert inside and span == pytest.approx(12.5e-6, abs=0.6e-6)


def test_dc_range_to_the_sweep_end_is_flagged():
    iin = np.linspace(-40e-6, 40e-6, 161)
    span, inside = compress.dc_range(iin, -iin)
    assert span == pytest.approx(40e-6) and not inside


def test_dc_range_refuses_a_sweep_that_misses_zero():
    iin = np.linspace(1e-6, 40e-6, 40)
    with pytest.raises(DataError):
        compress.dc_range(iin, iin)


def test_main_missing_file_fails(tmp_path):
    with pytest.raises(DataError):
        compress.main(tmp_path)


def test_main_garbled_frequency_fails(tmp_path):
    (tmp_path / "compress_f0_c0.txt").write_text("not a number\n")
    with pytest.raises(DataError):
        compress.main(tmp_path)
