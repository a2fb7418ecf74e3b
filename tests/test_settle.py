# ----------------------------------------------------------------------------
# test_settle.py  Settling time on known steps
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from pura import settle
from pura.wrdata import MeasurementError
from conftest import write_table

TIME = np.arange(0, 3.5e-3 + 0.5e-6, 1e-6)


def step(edge, size, tau):
    return np.where(TIME >= edge, size * (1 - np.exp(-(TIME - edge) / tau)), 0.0)


def test_exponential_step():
    # 10 mV step with 20 us time constant into a 0.339 mV band: ln(10/0.339) tau
    output = step(0.5e-3, 0.01, 20e-6)
    found = settle.settling_time(TIME, output, 0.5e-3, 2e-3, 0.01 * settle.FULL_SCALE)
    assert found == pytest.approx(20e-6 * np.log(0.01 / (0.01 * settle.FULL_SCALE)), abs=2e-6)


def test_negative_step_alike():
    up = settle.settling_time(TIME, step(0.5e-3, 0.01, 20e-6), 0.5e-3, 2e-3, 3e-4)
    down = settle.settling_time(TIME, step(0.5e-3, -0.01, 20e-6), 0.5e-3, 2e-3, 3e-4)
    assert up == pytest.approx(down)


def test_no_movement():
    assert settle.settling_time(TIME, np.zeros_like(TIME), 0.5e-3, 2e-3, 3e-4) == 0.0


def test_window_outside_run():
    with pytest.raises(MeasurementError, match="window"):
        settle.settling_time(TIME, np.zeros_like(TIME), 0.5e-3, 4e-3, 3e-4)


def write_run(folder, first_tau, second_tau, iref=2e-6):
    output = 0.6 + step(0.5e-3, 0.01, first_tau) + step(2e-3, -0.01, second_tau)
    write_table(folder / "toggle.dat", {"time": TIME, "v(out)": output, "v(vref)": np.full_like(TIME, 0.6),
                                        "iref": np.full_like(TIME, iref)})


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
    assert float(slow_up["t_settle_us"]) == pytest.approx(40 * np.log(0.01 / (0.01 * settle.FULL_SCALE)), abs=2)


def test_dead_reference(run_dir, capsys):
    write_run(run_dir, 10e-6, 10e-6, iref=0.0)
    assert settle.main() == 0
    assert "t_settle_us" not in capsys.readouterr().out


def test_missing_run(run_dir, capsys):
    assert settle.main() == 1
    assert "missing" in capsys.readouterr().err
