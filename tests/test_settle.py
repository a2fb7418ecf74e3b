# ----------------------------------------------------------------------------
# test_settle.py  Settling time on known steps under a tone
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from pura import settle
from pura.wrdata import MeasurementError
from conftest import write_table

TIME = np.arange(0, 7e-3 + 0.5e-6, 1e-6)
TONE = 0.02 * np.sin(2 * np.pi * 1e3 * TIME)
BAND = 0.01 * settle.FULL_SCALE


def step(edge, size, tau):
    return np.where(TIME >= edge, size * (1 - np.exp(-(TIME - edge) / tau)), 0.0)


def expected(size, tau):
    # The step against itself one period later: size exp(-t/tau) (1 - exp(-T/tau))
    return tau * np.log(abs(size) * (1 - np.exp(-settle.PERIOD / tau)) / BAND)


def test_step_under_tone():
    output = TONE + step(3e-3, 0.01, 20e-6)
    found = settle.settling_time(TIME, output, 3e-3, 5e-3, BAND)
    assert found == pytest.approx(expected(0.01, 20e-6), abs=2e-6)


def test_slow_step_factor():
    output = TONE + step(3e-3, 0.01, 80e-6)
    assert settle.settling_time(TIME, output, 3e-3, 5e-3, BAND) == pytest.approx(expected(0.01, 80e-6), abs=2e-6)


def test_negative_step_alike():
    up = settle.settling_time(TIME, TONE + step(3e-3, 0.01, 20e-6), 3e-3, 5e-3, BAND)
    down = settle.settling_time(TIME, TONE + step(3e-3, -0.01, 20e-6), 3e-3, 5e-3, BAND)
    assert up == pytest.approx(down)


def test_gain_change_is_caught():
    # The tone grows tenfold at the edge with a 30 us envelope, as a range toggle does
    envelope = 1 + 9 * (1 - np.exp(-np.clip(TIME - 3e-3, 0, None) / 30e-6)) * (TIME >= 3e-3)
    output = 0.0034 * np.sin(2 * np.pi * 1e3 * TIME) * envelope
    found = settle.settling_time(TIME, output, 3e-3, 5e-3, BAND)
    assert 30e-6 < found < 30e-6 * np.log(0.034 / BAND) + 5e-6


def test_steady_tone_is_settled():
    assert settle.settling_time(TIME, TONE, 3e-3, 5e-3, BAND) == 0.0


def test_unsettled_in_window():
    output = TONE + step(3e-3, 0.01, 400e-6)
    with pytest.raises(MeasurementError, match="not settled"):
        settle.settling_time(TIME, output, 3e-3, 5e-3, BAND)


def test_window_outside_run():
    with pytest.raises(MeasurementError, match="window"):
        settle.settling_time(TIME, TONE, 3e-3, 8e-3, BAND)


def write_run(folder, first_tau, second_tau, cell=None):
    output = 0.6 + TONE + step(3e-3, 0.01, first_tau) + step(5e-3, -0.01, second_tau)
    write_table(folder / "toggle.dat", {"time": TIME, "v(out)": output, "v(vref)": np.full_like(TIME, 0.6),
                                        "i(vcell)": np.full_like(TIME, -45e-6) if cell is None else cell})


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_worst_edge_either_order(run_dir, capsys):
    write_run(run_dir, 10e-6, 40e-6)
    assert settle.main() == 0
    slow_down = printed(capsys)
    write_run(run_dir, 40e-6, 10e-6)
    assert settle.main() == 0
    slow_up = printed(capsys)
    assert float(slow_down["t_settle_us"]) == pytest.approx(float(slow_down["t_down_us"]))
    assert float(slow_up["t_settle_us"]) == pytest.approx(float(slow_up["t_up_us"]))
    assert float(slow_up["t_settle_us"]) == pytest.approx(expected(0.01, 40e-6) * 1e6, abs=2)


def test_dead_reference(run_dir, capsys):
    write_run(run_dir, 10e-6, 10e-6, cell=np.full_like(TIME, -0.3e-6))
    assert settle.main() == 1
    captured = capsys.readouterr()
    assert "t_settle_us" not in captured.out
    assert "zero-current" in captured.err


def test_reference_dying_after_the_edge(run_dir, capsys):
    write_run(run_dir, 10e-6, 10e-6, cell=np.where(TIME < 4e-3, -45e-6, -0.3e-6))
    assert settle.main() == 1
    assert "t_settle_us" not in capsys.readouterr().out


def test_least_supply_current_after_the_edge(run_dir, capsys):
    write_run(run_dir, 10e-6, 10e-6, cell=np.where(TIME < 2e-3, -0.3e-6, np.where(TIME < 4e-3, -45e-6, -30e-6)))
    assert settle.main() == 0
    assert float(printed(capsys)["icell_ua"]) == pytest.approx(30.0)


def test_missing_run(run_dir, capsys):
    assert settle.main() == 1
    assert "missing" in capsys.readouterr().err
