# ----------------------------------------------------------------------------
# test_figures.py  Reading the figures of bench runs
# ----------------------------------------------------------------------------

import pytest

from pura import figures
from pura.wrdata import MeasurementError

AC_LOG = """Circuit: PURA ac
xdut.tin                0.600012
icell_ua = 45.123
zt_kohm = 5.9532
flat_db = 0.0067021
"""


def ac_run(tmp_path, text=AC_LOG, name="tt_lcoil_0.5_range_hi_0"):
    folder = tmp_path / "spec" / "ac" / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)
    return folder


def test_figure_lines_only(tmp_path):
    found = figures.read_run(ac_run(tmp_path))
    assert found == {"icell_ua": 45.123, "zt_kohm": 5.9532, "flat_db": 0.0067021}


def test_post_log_adds_figures(tmp_path):
    folder = ac_run(tmp_path)
    (folder / "post.log").write_text("pm_deg = 71.5\n")
    assert figures.read_run(folder)["pm_deg"] == 71.5


def test_runs_in_order(tmp_path):
    ac_run(tmp_path, name="tt_b")
    ac_run(tmp_path, name="tt_a")
    assert list(figures.bench_runs(tmp_path, "ac")) == ["tt_a", "tt_b"]


def test_complete_run_passes(tmp_path):
    ac_run(tmp_path)
    assert figures.main([str(tmp_path), "ac"]) == 0


def test_missing_figure_fails(tmp_path):
    ac_run(tmp_path, AC_LOG.replace("flat_db = 0.0067021\n", ""))
    assert figures.main([str(tmp_path), "ac"]) == 1


@pytest.mark.parametrize("current", ["3.1e-05", "9.99", "-45.1"])
def test_dead_reference_fails(tmp_path, current):
    ac_run(tmp_path, AC_LOG.replace("icell_ua = 45.123", f"icell_ua = {current}"))
    assert figures.main([str(tmp_path), "ac"]) == 1


def test_supply_current_not_printed_fails(tmp_path):
    ac_run(tmp_path, AC_LOG.replace("icell_ua = 45.123\n", ""))
    assert figures.main([str(tmp_path), "ac"]) == 1


def test_garbled_value_is_no_figure(tmp_path):
    ac_run(tmp_path, AC_LOG.replace("zt_kohm = 5.9532", "zt_kohm = 5.95.32"))
    assert figures.main([str(tmp_path), "ac"]) == 1


def test_no_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no run"):
        figures.bench_runs(tmp_path, "tia")
    assert figures.main([str(tmp_path), "tia"]) == 1


def test_run_without_log_fails(tmp_path):
    (tmp_path / "spec" / "ac" / "tt").mkdir(parents=True)
    with pytest.raises(MeasurementError, match="no run.log"):
        figures.bench_runs(tmp_path, "ac")
