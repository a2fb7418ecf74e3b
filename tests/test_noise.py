# ----------------------------------------------------------------------------
# test_noise.py  Noise integration on known spectra
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from pura import noise
from pura.wrdata import MeasurementError
from conftest import write_table

FREQUENCY = np.logspace(np.log10(50), np.log10(20e3), 101)


def test_white_noise():
    density = np.full_like(FREQUENCY, 10e-9)
    assert noise.integrate(FREQUENCY, density) == pytest.approx(10e-9 * np.sqrt(9900), rel=1e-6)


def test_flicker_noise():
    density = np.sqrt(1e-12 / FREQUENCY)
    assert noise.integrate(FREQUENCY, density) == pytest.approx(np.sqrt(1e-12 * np.log(100)), rel=1e-6)


def test_steep_flicker_noise():
    density = np.sqrt(1e-12 * FREQUENCY ** -1.2)
    expected = np.sqrt(1e-12 * (100 ** -0.2 - 10e3 ** -0.2) / 0.2)
    assert noise.integrate(FREQUENCY, density) == pytest.approx(expected, rel=1e-6)


def test_band_edges_are_honoured():
    density = np.where(FREQUENCY < 1e3, 1e-6, 1e-9)
    low_heavy = noise.integrate(FREQUENCY, density)
    assert noise.integrate(FREQUENCY, density[::-1]) != pytest.approx(low_heavy, rel=0.1)
    assert low_heavy > 1e-6 * np.sqrt(800)


def test_spectrum_too_narrow():
    narrow = np.logspace(3, 4, 11)
    with pytest.raises(MeasurementError, match="covers"):
        noise.integrate(narrow, np.full_like(narrow, 1e-9))


def test_nonpositive_density():
    with pytest.raises(MeasurementError, match="not positive"):
        noise.integrate(FREQUENCY, np.zeros_like(FREQUENCY))


def test_main(run_dir, capsys):
    write_table(run_dir / "cell.dat", {"a": [1.0], "i(vcell)": [-45e-6]})
    write_table(run_dir / "noise.dat", {"frequency": FREQUENCY, "onoise_spectrum": np.full_like(FREQUENCY, 20e-9)})
    assert noise.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vn_uv"]) == pytest.approx(20e-3 * np.sqrt(9900), rel=1e-5)


@pytest.mark.parametrize("current", [-0.2e-6, -9.9e-6, 45e-6])
def test_main_dead_reference(run_dir, capsys, current):
    write_table(run_dir / "cell.dat", {"a": [1.0], "i(vcell)": [current]})
    write_table(run_dir / "noise.dat", {"frequency": FREQUENCY, "onoise_spectrum": np.full_like(FREQUENCY, 20e-9)})
    assert noise.main() == 1
    captured = capsys.readouterr()
    assert "vn_uv" not in captured.out
    assert "zero-current" in captured.err


def test_main_prints_supply_current(run_dir, capsys):
    write_table(run_dir / "cell.dat", {"a": [1.0], "i(vcell)": [-45e-6]})
    write_table(run_dir / "noise.dat", {"frequency": FREQUENCY, "onoise_spectrum": np.full_like(FREQUENCY, 20e-9)})
    assert noise.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["icell_ua"]) == pytest.approx(45.0)


def test_main_missing_supply_current(run_dir, capsys):
    write_table(run_dir / "noise.dat", {"frequency": FREQUENCY, "onoise_spectrum": np.full_like(FREQUENCY, 20e-9)})
    assert noise.main() == 1
    assert "cell.dat is missing" in capsys.readouterr().err


def test_main_missing_spectrum(run_dir, capsys):
    write_table(run_dir / "cell.dat", {"a": [1.0], "i(vcell)": [-45e-6]})
    assert noise.main() == 1
    assert "noise.dat is missing" in capsys.readouterr().err
