"""meas.datasheet: the figures a run printed are read back exactly, and a missing run is an error."""
import pytest

from meas.data import DataError
from meas.datasheet import figures, run_folder


def _run(tmp_path, bench, corner, name, text):
    folder = run_folder(tmp_path, bench, corner)
    folder.mkdir(parents=True)
    (folder / name).write_text(text)
    return folder


def test_figures_read_from_post_and_command_logs(tmp_path):
    _run(tmp_path, "tune", "tt", "post.log", "f0_c0_mhz = 3.72\nnote: a line with words = 5\nlin_err_pct = 1.1\n")
    got = figures(tmp_path, "tune", "tt")
    assert got == {"f0_c0_mhz": 3.72, "lin_err_pct": 1.1}
    _run(tmp_path, "model", "ff_hot", "command.log", "f0_err_pct = 1.32\nq_c8 = 2.14\n")
    assert figures(tmp_path, "model", "ff_hot")["q_c8"] == 2.14


def test_code_folder_name_matches_signoff_at(tmp_path):
    assert run_folder(tmp_path, "mid", "ss_cold", 15).name == "ss_cold_code_15.0"


def test_missing_run_fails(tmp_path):
    with pytest.raises(DataError):
        figures(tmp_path, "wake", "tt")
