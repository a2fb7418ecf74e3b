# ----------------------------------------------------------------------------
# test_tia.py  Transimpedance, THD and supply current on synthetic runs
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from pura import spectrum, tia
from pura.wrdata import DeadReference, MeasurementError, read
from conftest import write_table

# ------------------------------------------------ synthetic run
def run(zt=6e3, second=0.0, third=0.0, idd=50e-6, offset=0.0, end=9e-3, step=1e-6, phase=0.3):
    """A settled tia run: coil current of 5.657 uA peak, output of -zt times it plus harmonics."""
    time = np.arange(0, end + step / 2, step)
    current = 5.657e-6 * np.sin(2 * np.pi * 1e3 * time + phase)
    fundamental = -zt * current
    amplitude = zt * 5.657e-6
    output = fundamental + amplitude * (second * np.sin(2 * 2 * np.pi * 1e3 * time) + third * np.cos(3 * 2 * np.pi * 1e3 * time))
    return {
        "time": time,
        "v(out)": 0.6 + offset + output,
        "v(vref)": np.full_like(time, 0.6),
        "i(vcoil)": current,
        "i(vcell)": np.full_like(time, -idd),
    }


def figures(tmp_path, range_hi=0, **changes):
    return tia.figures(read(write_table(tmp_path / "tia.dat", run(**changes))), range_hi)


def test_exact_transimpedance(tmp_path):
    found = figures(tmp_path)
    assert found["zt_err_pct"] == pytest.approx(0.0, abs=0.01)
    assert found["zt_kohm"] == pytest.approx(6.0, rel=1e-4)
    assert found["vout_mvrms"] == pytest.approx(6e3 * 5.657e-6 / np.sqrt(2) * 1e3, rel=1e-4)


def test_transimpedance_error_sign(tmp_path):
    assert figures(tmp_path, zt=6.18e3)["zt_err_pct"] == pytest.approx(3.0, abs=0.01)
    assert figures(tmp_path, zt=5.82e3)["zt_err_pct"] == pytest.approx(-3.0, abs=0.01)


def test_high_range_nominal(tmp_path):
    assert figures(tmp_path, range_hi=1, zt=60e3)["zt_err_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures(tmp_path, range_hi=1, zt=6e3)["zt_err_pct"] == pytest.approx(-90.0, abs=0.01)


def test_thd_of_known_harmonics(tmp_path):
    assert figures(tmp_path, second=0.01)["thd_pct"] == pytest.approx(1.0, rel=1e-3)
    assert figures(tmp_path, second=0.006, third=0.008)["thd_pct"] == pytest.approx(1.0, rel=1e-3)
    assert figures(tmp_path)["thd_pct"] < 1e-3


def test_supply_current_sign_and_scale(tmp_path):
    assert figures(tmp_path, idd=47e-6)["idd_ua"] == pytest.approx(47.0, rel=1e-6)


def test_output_offset(tmp_path):
    assert figures(tmp_path, offset=-0.012)["vout_dc_mv"] == pytest.approx(-12.0, abs=0.01)


def test_supply_current_shows_reference(tmp_path):
    assert figures(tmp_path, idd=10.5e-6)["icell_ua"] == pytest.approx(10.5, rel=1e-6)
    assert figures(tmp_path, idd=45e-6)["icell_ua"] == pytest.approx(45.0, rel=1e-6)


@pytest.mark.parametrize("idd", [0.3e-6, 9.5e-6, -45e-6])
def test_dead_reference_fails(tmp_path, idd):
    with pytest.raises(DeadReference, match="zero-current"):
        figures(tmp_path, idd=idd)


def test_main_dead_reference(run_dir, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_RANGE_HI", "0")
    write_table(run_dir / "tia.dat", run(idd=0.4e-6))
    assert tia.main() == 1
    captured = capsys.readouterr()
    assert captured.out.splitlines() == ["icell_ua = 0.4"]
    assert "zero-current" in captured.err


def test_run_too_short(tmp_path):
    with pytest.raises(MeasurementError, match="periods"):
        figures(tmp_path, end=6e-3)


def test_missing_column(tmp_path):
    table = run()
    del table["i(vcoil)"]
    with pytest.raises(MeasurementError, match="i\\(vcoil\\)"):
        tia.figures(read(write_table(tmp_path / "tia.dat", table)), 0)


def test_missing_file_fails(run_dir, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_RANGE_HI", "0")
    assert tia.main() == 1
    assert "missing" in capsys.readouterr().err


def test_main_prints_figures(run_dir, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_RANGE_HI", "0")
    write_table(run_dir / "tia.dat", run(second=0.002))
    assert tia.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["thd_pct"]) == pytest.approx(0.2, rel=1e-3)
    assert float(printed["idd_ua"]) == pytest.approx(50.0)


def test_thd_needs_a_fundamental():
    with pytest.raises(MeasurementError, match="fundamental"):
        spectrum.thd(np.zeros(11, dtype=complex))
