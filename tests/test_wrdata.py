# ----------------------------------------------------------------------------
# test_wrdata.py  Reading ngspice tables
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from pura.wrdata import MeasurementError, parameter, read
from conftest import write_table


def test_real_and_complex_columns(tmp_path):
    path = write_table(tmp_path / "t.dat", {"frequency": [1.0, 10.0], "tloop": np.array([2 + 1j, -3 - 4j]), "v(out)": [5.0, 6.0]})
    table = read(path)
    assert list(table) == ["frequency", "tloop", "v(out)"]
    assert table["tloop"][1] == -3 - 4j
    assert table["v(out)"][0] == 5.0


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read(tmp_path / "none.dat")


def test_header_only(tmp_path):
    (tmp_path / "t.dat").write_text(" time v(out)\n")
    with pytest.raises(MeasurementError, match="no data rows"):
        read(tmp_path / "t.dat")


def test_short_row(tmp_path):
    (tmp_path / "t.dat").write_text(" time v(out)\n 0 1\n 1e-6\n")
    with pytest.raises(MeasurementError, match="length"):
        read(tmp_path / "t.dat")


def test_garbled_value(tmp_path):
    (tmp_path / "t.dat").write_text(" time v(out)\n 0 1\n 1e-6 abc\n")
    with pytest.raises(MeasurementError, match="not a number"):
        read(tmp_path / "t.dat")


def test_nan_value(tmp_path):
    (tmp_path / "t.dat").write_text(" time v(out)\n 0 1\n 1e-6 nan\n")
    with pytest.raises(MeasurementError, match="not finite"):
        read(tmp_path / "t.dat")


def test_parameter(monkeypatch):
    monkeypatch.setenv("SIGNOFF_RANGE_HI", "1")
    assert parameter("range_hi") == 1.0
    monkeypatch.setenv("SIGNOFF_RANGE_HI", "high")
    with pytest.raises(MeasurementError, match="not a number"):
        parameter("range_hi")
    monkeypatch.delenv("SIGNOFF_RANGE_HI")
    with pytest.raises(MeasurementError, match="not set"):
        parameter("range_hi")
