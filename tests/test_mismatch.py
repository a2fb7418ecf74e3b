# ----------------------------------------------------------------------------
# test_mismatch.py  Spreads of sample runs
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from pura import mismatch
from pura.figures import bench_runs
from pura.wrdata import MeasurementError


def sample_runs(top, values, condition="ss_lcoil_0.5"):
    folder = top / "spec" / "ratio"
    (folder / condition).mkdir(parents=True)
    (folder / condition / "run.log").write_text("ratio_db = 99\n")
    for index, value in enumerate(values, start=1):
        run = folder / f"{condition}_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"ratio_db = {value}\n")


def test_spread_known_answer():
    mean, sigma, low, high = mismatch.spread([19.9, 20.0, 20.1])
    assert (mean, sigma) == pytest.approx((20.0, 0.1))
    assert (low, high) == pytest.approx((19.7, 20.3))


def test_nominal_run_left_out(tmp_path):
    sample_runs(tmp_path, [20.0, 20.2])
    assert mismatch.samples(bench_runs(tmp_path, "ratio"), "ratio_db") == {"ss_lcoil_0.5": [20.0, 20.2]}


def test_conditions_apart(tmp_path):
    sample_runs(tmp_path, [1.0, 2.0], "ss_lcoil_0.5")
    sample_runs(tmp_path, [3.0, 5.0], "ss_lcoil_0.9")
    found = mismatch.samples(bench_runs(tmp_path, "ratio"), "ratio_db")
    assert np.mean(found["ss_lcoil_0.9"]) == 4.0


def test_missing_figure_fails(tmp_path):
    sample_runs(tmp_path, [20.0, 20.2])
    with pytest.raises(MeasurementError, match="thd_pct"):
        mismatch.samples(bench_runs(tmp_path, "ratio"), "thd_pct")


def test_no_samples_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no sample"):
        mismatch.samples({}, "ratio_db")
    with pytest.raises(MeasurementError, match="two samples"):
        mismatch.spread([20.0])
